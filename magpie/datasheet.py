"""Least and greatest value of each datasheet figure over the corners of a `signoff run envelope/datasheet.toml`."""

import argparse
import collections
import csv
import pathlib
import sys
import tomllib


def spread(path):
    """Each row's values and unit, in the order of the file."""
    values = collections.OrderedDict()
    units = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
            units[record["row"]] = record["unit"]
    return values, units


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m magpie.datasheet", description=__doc__)
    top.add_argument("--config", default="envelope/datasheet.toml")
    top.add_argument("--values", default="build/signoff/datasheet/spec/values.csv")
    args = top.parse_args(argv)

    rows = tomllib.loads(pathlib.Path(args.config).read_text())["spec"]
    try:
        values, units = spread(args.values)
    except OSError as error:
        print(f"magpie.datasheet: {error}", file=sys.stderr)
        return 1

    table = [("Row", "Figure", "Unit", "Least", "Greatest", "Where")]
    missing = []
    for row in rows:
        found = values.get(row["name"])
        if not found:
            missing.append(row["name"])
            continue
        least = min(found, key=lambda item: item[1])
        greatest = max(found, key=lambda item: item[1])
        where = " ".join(sorted({place.split()[0] for place, _ in found}))
        table.append((row["name"], row["figure"], units.get(row["name"], row.get("unit", "")),
                      f"{least[1]:.4g}", f"{greatest[1]:.4g}", where))

    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    for line in table:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    if missing:
        print(f"magpie.datasheet: no values for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
