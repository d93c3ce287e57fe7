"""doc/envelope.rst from the values of a `signoff run envelope/envelope.toml`."""

import collections
import csv
import pathlib
import sys
import tomllib

from magpie.crossings import report_arguments, revision_of, rows_and_limits, worst_cell

INTRO = """\
Operating envelope
==================

The filter is specified over an envelope around its two nominal points, because the ripple edge
is set with the clock, IREF comes from an untrimmed bias generator and VOUT may be loaded by a
sampling ADC.

.. list-table::
   :header-rows: 1

   * - Condition
     - Narrow range
     - Wide range
   * - CLK
     - 102 to 154 kHz (128 kHz nominal)
     - 410 to 614 kHz (512 kHz nominal)
   * - CLK duty
     - 45 to 55%
     - 45 to 55%
   * - IREF
     - 0.8 to 1.2 uA
     - 0.8 to 1.2 uA
   * - VOUT load
     - up to 2 pF, connected 21 ns or more after CLK falls (datasheet, Output)
     - up to 2 pF, connected 21 ns or more after CLK falls (datasheet, Output)

The tone and edge benches of both ranges were run at every corner of that envelope (0.8 and 1.2
times the nominal clock, 45 and 55% duty, 0.8 and 1.2 uA), at ss_cold and ff_hot, with 2 pF on
VOUT and integrator 1 as its extracted layout. Tones scale with the clock, so each run sits at the
same place in the response as the nominal run, and its record has the same number of clock
cycles. Each row below is a sign-off row with its own limit, and each cell is its worst value
over the eight envelope points at that corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
"""

NOTE = """
This file is written by ``make envelope``, which runs ``signoff run envelope/envelope.toml`` and
then ``python3 -m magpie.envelope``. The figures are from that run at revision {revision}, on the
schematic with integrator 1 extracted. {verdict}
"""

POINT_NAMES = ("clock", "duty", "iref")


def parse_where(where):
    """Corner and envelope point of a values.csv 'where' field, such as 'ff_hot clock=1.2 duty=0.45 iref=8e-07'."""
    corner, *settings = where.split()
    point = dict(setting.split("=", 1) for setting in settings)
    missing = [name for name in POINT_NAMES if name not in point]
    if missing:
        raise ValueError(f"'{where}' sets no {', '.join(missing)}")
    return corner, tuple(float(point[name]) for name in POINT_NAMES)


def point_cells(point):
    clock, duty, iref = point
    return [f"{clock:g}", f"{100 * duty:g}%", f"{1e6 * iref:g}"]


def main(argv=None):
    args = report_arguments("envelope", __doc__, argv)

    config = tomllib.loads(pathlib.Path(args.config).read_text())
    corners = [corner["name"] for corner in config["corner"]]
    limits = rows_and_limits(config)
    figures = {row["name"]: row["figure"] for row in config["spec"]}

    values = collections.defaultdict(dict)
    with open(args.values, newline="") as handle:
        for record in csv.DictReader(handle):
            corner, point = parse_where(record["where"])
            values[record["row"]][corner, point] = float(record["value"])

    lines = [INTRO]
    lines += [f"     - {corner}\n" for corner in corners]
    missed = []
    for name, (limit, unit, low, high) in limits.items():
        lines.append(f"   * - {name}\n     - {limit} {unit}".rstrip() + "\n")
        for corner in corners:
            found = [value for (where, _), value in values[name].items() if where == corner]
            if len(found) != 8:
                lines.append(f"     - {len(found)} of 8 run\n")
                missed.append(f"{name} at {corner} ({len(found)} of 8 points run)")
                continue
            cell, outside = worst_cell(found, low, high)
            if outside:
                missed.append(f"{name} at {corner}")
            lines.append(cell)

    # every figure, a table a bench
    benches = collections.defaultdict(list)
    for name, figure in figures.items():
        benches[figure.split(".")[0]].append(name)
    for bench, names in benches.items():
        points = sorted({key for name in names for key in values[name]})
        lines.append(f"\n{bench}\n{'-' * len(bench)}\n\n.. list-table::\n   :header-rows: 1\n\n"
                     "   * - Corner\n     - Clock / nominal\n     - Duty\n     - IREF (uA)\n")
        lines += [f"     - {name}\n" for name in names]
        for corner, point in points:
            lines.append(f"   * - {corner}\n" + "".join(f"     - {cell}\n" for cell in point_cells(point)))
            for name in names:
                value = values[name].get((corner, point))
                lines.append(f"     - {'not run' if value is None else f'{value:.4g}'}\n")

    verdict = ("Every row is met at every point of the envelope at both corners." if not missed
               else "Missed: " + ", ".join(missed) + ".")
    revision = revision_of(args.out)
    lines.append(NOTE.format(verdict=verdict, revision=revision))
    pathlib.Path(args.out).write_text("".join(lines))
    print(f"{args.out}: {len(limits)} rows at {len(corners)} corners, {len(missed)} missed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
