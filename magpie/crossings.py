"""doc/crossings.rst from the values of a `signoff run crossings/crossings.toml`."""

import argparse
import collections
import csv
import os
import pathlib
import subprocess
import sys
import tomllib

INTRO = """\
Crossings
=========

The three sign-off corners (tt; ss, 1.71 V, -20 C, high R and C; ff, 1.89 V, 85 C, low R and C)
do not reach every combination that the specification's ranges allow. Each block's shortest
bench was therefore run once at the crossings below, with the rows that it carries in sign-off.
``shutdown`` is the shortest whole-filter run, so it carries the logic and the clock generator
in place. Integrator 1 is its extracted layout in ``pm``, ``range_step`` and ``shutdown``, and
every other block is its schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - R and C
"""

NOTE = """
This file is written by ``make crossings``, which runs ``signoff run crossings/crossings.toml``
and then ``python3 -m magpie.crossings``. The figures above are from that run at revision
{revision}. Each cell is the worst value at that crossing, over both bias settings where a row
has them. {verdict}
"""


def report_arguments(name, description, argv):
    """--config, --values and --out of a report on `signoff run NAME/NAME.toml`, with their usual places."""
    top = argparse.ArgumentParser(prog=f"python3 -m magpie.{name}", description=description)
    top.add_argument("--config", default=f"{name}/{name}.toml")
    top.add_argument("--values", default=f"build/signoff/{name}/spec/values.csv")
    top.add_argument("--out", default=f"doc/{name}.rst")
    return top.parse_args(argv)


def revision_of(out):
    """The checkout's revision, dirty only for changes other than the file being written."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    root = subprocess.run(["git", "rev-parse", "--show-toplevel"], capture_output=True, text=True)
    if head.returncode != 0 or root.returncode != 0:
        return "unknown (not a git checkout)"
    revision, top = head.stdout.strip(), root.stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=top,
                            capture_output=True, text=True)
    written = os.path.relpath(os.path.abspath(out), top)
    changed = [line[3:] for line in status.stdout.splitlines() if line[3:] != written]
    return revision + ("-dirty" if status.returncode != 0 or changed else "")


def rows_and_limits(config):
    limits = {}
    for row in config["spec"]:
        bounds = []
        if "min" in row:
            bounds.append(f"at least {row['min']:g}")
        if "max" in row:
            bounds.append(f"at most {row['max']:g}")
        limits[row["name"]] = (" and ".join(bounds), row.get("unit", ""), row.get("min"), row.get("max"))
    return limits


def worst_cell(values, low, high):
    """The worst value as a table cell, and whether it lies outside the row's limits."""
    value = worst(values, low, high)
    outside = (low is not None and value < low) or (high is not None and value > high)
    return f"     - {value:.4g}{', missed' if outside else ''}\n", outside


def worst(values, low, high):
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    middle = 0.5 * (low + high)
    return max(values, key=lambda value: abs(value - middle))


def main(argv=None):
    args = report_arguments("crossings", __doc__, argv)

    config = tomllib.loads(pathlib.Path(args.config).read_text())
    corners = config["corner"]
    limits = rows_and_limits(config)

    values = collections.defaultdict(list)
    with open(args.values, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values[(record["row"], corner)].append(float(record["value"]))

    lines = [INTRO]
    for corner in corners:
        rc = corner.get("res", "nominal")
        lines.append(f"   * - {corner['name']}\n     - {corner['process']}\n     - {corner['vdd']:g}\n"
                     f"     - {corner['temp']:g}\n     - {rc}\n")

    lines.append("\n.. list-table::\n   :header-rows: 1\n\n   * - Row\n     - Limit\n")
    lines += [f"     - {corner['name']}\n" for corner in corners]

    missed = []
    for name, (limit, unit, low, high) in limits.items():
        lines.append(f"   * - {name}\n     - {limit} {unit}".rstrip() + "\n")
        for corner in corners:
            found = values.get((name, corner["name"]))
            if not found:
                lines.append("     - not run\n")
                missed.append(f"{name} at {corner['name']} (not run)")
                continue
            cell, outside = worst_cell(found, low, high)
            if outside:
                missed.append(f"{name} at {corner['name']}")
            lines.append(cell)

    verdict = ("Every row is met at every crossing." if not missed
               else "Missed: " + ", ".join(missed) + ".")
    revision = revision_of(args.out)
    lines.append(NOTE.format(verdict=verdict, revision=revision))
    pathlib.Path(args.out).write_text("".join(lines))
    print(f"{args.out}: {len(limits)} rows at {len(corners)} crossings, {len(missed)} missed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
