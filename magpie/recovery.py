"""Recovery of the filter's output tone after RANGE, clock and EN changes, from a mode-bench record."""

import argparse
import collections
import math
import sys

import numpy as np

from magpie import measure

Segment = collections.namedtuple("Segment", "kind start stop clock_hz offset_s")
KINDS = ("first", "range", "enable")


def segment(text):
    """KIND:START:STOP:CLOCK_HZ:SAMPLE_OFFSET_S, one stretch of the run under one clock."""
    fields = text.split(":")
    if len(fields) != 5 or fields[0] not in KINDS:
        raise argparse.ArgumentTypeError(f"expected KIND:START:STOP:CLOCK_HZ:OFFSET with KIND in {KINDS}, got {text}")
    start, stop, clock_hz, offset_s = (float(field) for field in fields[1:])
    if not (stop > start >= 0 and clock_hz > 0):
        raise argparse.ArgumentTypeError(f"bad segment {text}")
    return Segment(fields[0], start, stop, clock_hz, offset_s)


def tone_fit(times, values, tone_hz):
    """Least squares for dc + a cos + b sin at absolute times, so that it can be evaluated anywhere."""
    phase = 2 * np.pi * tone_hz * times
    basis = np.column_stack([np.ones_like(times), np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    residual = values - basis @ coefficients

    def tone(at):
        at_phase = 2 * np.pi * tone_hz * np.asarray(at)
        return coefficients[0] + coefficients[1] * np.cos(at_phase) + coefficients[2] * np.sin(at_phase)

    amplitude = float(math.hypot(coefficients[1], coefficients[2]))
    return tone, amplitude, float(math.sqrt(np.mean(residual ** 2)))


def recovery(t, vout, part, tone_hz, fit_s, tol_pct):
    """Cycles from the change until VOUT stays within tol_pct of the tone that the segment settles to,
    and the largest sampled distance from that tone after the change."""
    instants = measure.clock_instants(part.clock_hz, part.offset_s, part.start, part.stop)
    instants = instants[instants > part.start]
    samples = measure.sample(t, vout, instants)

    fitted = instants >= part.stop - fit_s
    if np.count_nonzero(fitted) < 8:
        raise measure.MeasureError(f"segment from {part.start:g} s has {np.count_nonzero(fitted)} samples to fit")
    tone, amplitude, resid = tone_fit(instants[fitted], samples[fitted], tone_hz)
    tolerance = tol_pct / 100 * amplitude
    if resid > tolerance / 2:
        raise measure.MeasureError(
            f"segment from {part.start:g} s has not settled: fit residual {1e3 * resid:.3g} mV rms")

    error = np.abs(samples - tone(instants))
    outside = np.nonzero(error > tolerance)[0]
    cycles = int(outside[-1]) + 1 if outside.size else 0
    return cycles, float(np.max(error)), amplitude


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m magpie.recovery", description=__doc__)
    top.add_argument("--data", required=True)
    top.add_argument("--end-s", type=float, required=True, help="stop time of the deck's transient")
    top.add_argument("--tone-hz", type=float, required=True)
    top.add_argument("--fit-s", type=float, required=True, help="length of the settled stretch at each segment's end")
    top.add_argument("--tol-pct", type=float, default=1.0)
    top.add_argument("--segment", type=segment, action="append", required=True)
    args = top.parse_args(argv)

    try:
        t, vout, vcm = measure.read_columns(args.data, ["time", "v(vout)", "v(vcm)"])
        measure.check_end(t, args.end_s)
        results = [(part, *recovery(t, vout, part, args.tone_hz, args.fit_s, args.tol_pct)) for part in args.segment]
    except (measure.MeasureError, OSError) as error:
        print(f"magpie.recovery: {error}", file=sys.stderr)
        return 1

    for part, cycles, upset, amplitude in results:
        print(f"magpie.recovery: {part.kind} at {part.start:g} s: {cycles} cycles, "
              f"{1e3 * upset:.3g} mV from a {1e3 * amplitude:.4g} mV tone", file=sys.stderr)

    ranges = [item for item in results if item[0].kind == "range"]
    enables = [item for item in results if item[0].kind == "enable"]
    if ranges:
        print(f"recover_cycles = {max(item[1] for item in ranges)}")
        print(f"step_mv = {1e3 * max(item[2] for item in ranges):g}")
    if enables:
        print(f"enable_cycles = {max(item[1] for item in enables)}")
    print(f"excursion_mv = {1e3 * float(np.max(np.abs(vout - vcm))):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
