"""Charge-transfer figures of one integrator slice against the synthesis's capacitor ratios."""

import argparse
import json
import sys

import numpy as np

from magpie import measure


def transfers(t, v1a, v1b, p2, rst, vdd, dv, before_s):
    """First transfer after reset and the settled gain, from the held samples at the end of phase 2."""
    rst_fall = measure.falling_edges(t, rst, vdd / 2)
    if rst_fall.size != 1:
        raise measure.MeasureError(f"reset falls {rst_fall.size} times, once is expected")
    if measure.sample(t, p2, rst_fall)[0] < vdd / 2:
        raise measure.MeasureError("reset must fall in a phase 2, so that the next phase 1 is the first transfer")

    ends = measure.falling_edges(t, p2, vdd / 2)
    ends = ends[ends > rst_fall[0]]
    if ends.size < 40:
        raise measure.MeasureError(f"{ends.size} phase 2 ends after reset, at least 40 are needed")
    held = measure.sample(t, v1a, ends - before_s) - measure.sample(t, v1b, ends - before_s)

    first = (held[1] - held[0]) / (2 * dv)
    settled = held[-1] / (2 * dv)
    drift = abs(held[-1] - held[-2]) / abs(held[-1])
    if drift > 1e-4:
        raise measure.MeasureError(f"output still moves by {100 * drift:.3g} % a cycle at the end of the run")
    return first, settled


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m magpie.slice", description=__doc__)
    top.add_argument("--data", required=True)
    top.add_argument("--end-s", type=float, required=True, help="stop time of the deck's transient")
    top.add_argument("--ladder", required=True, help="the synthesis's ladder.json")
    top.add_argument("--dv", type=float, required=True, help="input step of each copy from VCM")
    top.add_argument("--before-s", type=float, default=50e-9, help="sampling instant ahead of each phase 2 end")
    args = top.parse_args(argv)

    try:
        t, v1a, v1b, p2, rst, vdd = measure.read_columns(
            args.data, ["time", "v(v1a)", "v(v1b)", "v(p2)", "v(rst)", "v(vdd)"])
        measure.check_end(t, args.end_s)
        first, settled = transfers(t, v1a, v1b, p2, rst, float(np.median(vdd)), args.dv, args.before_s)
        with open(args.ladder) as handle:
            capacitors = {name: item["target_ff"] for name, item in json.load(handle)["capacitors"].items()}
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"magpie.slice: {error}", file=sys.stderr)
        return 1

    first_target = capacitors["cin"] / (capacitors["ci1"] + capacitors["ct1"])
    settled_target = capacitors["cin"] / capacitors["ct1"]
    first_err = 100 * (first / first_target - 1)
    settled_err = 100 * (settled / settled_target - 1)
    print(f"magpie.slice: Cin/(Ci1 + Ct1) {first:.5f} against {first_target:.5f} ({first_err:+.3f} %), "
          f"Cin/Ct1 {settled:.5f} against {settled_target:.5f} ({settled_err:+.3f} %)", file=sys.stderr)
    print(f"transfer_err_pct = {abs(first_err):.4f}")
    print(f"settled_err_pct = {abs(settled_err):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
