"""Wiring capacitance of chosen nets in an extracted netlist, against the schematic's estimates."""

import argparse
import collections
import sys


def wire_caps(path):
    """Extracted wiring capacitance (Cw lines) on each net: in all, to vss, and across a MIM of the
    cell, that is between two nets that a capacitor device also joins."""
    lines = []
    mim_pairs = set()
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) >= 4 and "cap_mim" in fields[3]:
                mim_pairs.add(frozenset(fields[1:3]))
            elif fields and fields[0].lower().startswith("cw"):
                if len(fields) != 4:
                    raise ValueError(f"{path}:{number}: a wiring capacitor needs two nets and a value: {line.strip()}")
                lines.append((fields[1], fields[2], float(fields[3])))

    total = collections.Counter()
    to_ground = collections.Counter()
    across_mim = collections.Counter()
    for first, second, farads in lines:
        for net, other in ((first, second), (second, first)):
            total[net] += farads
            if other in ("vss", "0"):
                to_ground[net] += farads
            if frozenset((net, other)) in mim_pairs:
                across_mim[net] += farads
    return total, to_ground, across_mim


def estimate(text):
    net, _, value = text.partition("=")
    return net, float(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m magpie.wirecap", description=__doc__)
    parser.add_argument("netlist", help="extracted netlist, as signoff extract writes it")
    parser.add_argument("--net", type=estimate, action="append", required=True,
                        help="NET=FF: a net and the wire load that the schematic estimated for it")
    args = parser.parse_args(argv)

    try:
        total, to_ground, across_mim = wire_caps(args.netlist)
    except (OSError, ValueError) as error:
        print(f"magpie.wirecap: {error}", file=sys.stderr)
        return 1

    missing = [net for net, _ in args.net if net not in total]
    if missing:
        print(f"magpie.wirecap: no wiring capacitance on {' '.join(missing)} in {args.netlist}", file=sys.stderr)
        return 1

    print("| net | estimated (fF) | extracted (fF) | to vss (fF) | across its own MIMs (fF) | to other nets (fF) |")
    print("|---|---|---|---|---|---|")
    for net, estimated in args.net:
        other = total[net] - to_ground[net] - across_mim[net]
        print(f"| {net} | {estimated:g} | {1e15 * total[net]:.1f} | {1e15 * to_ground[net]:.1f} "
              f"| {1e15 * across_mim[net]:.1f} | {1e15 * other:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
