"""Bench figures from an ngspice wrdata record, printed as name = value lines."""

import argparse
import math
import sys

import numpy as np

from magpie import measure

FULL_SCALE_V = 0.4


def read_record(args, names):
    """The record's columns, refused when it stops short of the run's own end time."""
    columns = measure.read_columns(args.data, names)
    measure.check_end(columns[0], args.end_s)
    return columns


def sampled_fits(t, out, reference, clock_hz, sample_offset_s, tone_hz, t_begin, t_stop):
    """VOUT's samples once a clock and the tone fits of it and of a reference record, at the same instants."""
    instants = measure.clock_instants(clock_hz, sample_offset_s, t_begin, t_stop)
    measure.check_whole_period(len(instants), clock_hz, tone_hz)
    out_samples = measure.sample(t, out, instants)
    return (out_samples, measure.sine_fit(out_samples, clock_hz, tone_hz),
            measure.sine_fit(measure.sample(t, reference, instants), clock_hz, tone_hz))


def tone(args):
    wanted = ["time", args.out, args.input]
    if args.power:
        wanted += ["v(vdd)", "i(vdd)"]
    try:
        t, out, vin = read_record(args, wanted[:3])
    except (measure.MeasureError, OSError) as error:
        return [], [str(error)]

    t_start = t[0] if args.from_s is None else args.from_s
    t_stop = t[-1] if args.to_s is None else args.to_s
    t_begin = t_start + args.skip_cycles / args.clock_hz
    figures, failures = [], []
    if not t[0] <= t_start < t_stop <= t[-1]:
        return [], [f"stretch {t_start:g} to {t_stop:g} s is not inside the record {t[0]:g} to {t[-1]:g} s"]
    fits = None
    try:
        out_samples, out_fit, in_fit = sampled_fits(t, out, vin, args.clock_hz, args.sample_offset_s,
                                                    args.tone_hz, t_begin, t_stop)
        fits = out_fit, in_fit
    except measure.MeasureError as error:
        failures.append(str(error))

    if fits:
        out_fit, in_fit = fits
        if in_fit.amplitude == 0 or out_fit.amplitude == 0:
            failures.append(f"tone amplitude is zero (in {in_fit.amplitude:g}, out {out_fit.amplitude:g})")
        else:
            gain = 20 * math.log10(out_fit.amplitude / in_fit.amplitude)
            figures.append((args.atten, -gain) if args.atten else ("gain_db", gain))
        if out_fit.resid_rms == 0:
            failures.append("output fit residual is exactly zero")
        else:
            figures.append((args.resid_name, 20 * math.log10(FULL_SCALE_V / out_fit.resid_rms)))
        if args.thd:
            try:
                figures.append(("thd_pct", measure.thd_pct(out_samples, args.clock_hz, args.tone_hz)))
            except measure.MeasureError as error:
                failures.append(str(error))

    if args.power:
        try:
            supply, current = measure.read_columns(args.data, wanted[3:])
            figures.append(("power_uw", measure.power_uw(t, supply, current, args.clock_hz, t_begin, t_stop)))
        except measure.MeasureError as error:
            failures.append(str(error))
    return figures, failures


def settle(args):
    try:
        t, out, reference = read_record(args, ["time", args.out, args.target_from])
        target = measure.time_mean(t, reference) + args.step
        instants = measure.clock_instants(args.clock_hz, args.sample_offset_s, max(args.t0_s, t[0]), t[-1])
        samples = measure.sample(t, out, instants)
        seconds = measure.settle_time(instants, samples, target, args.tol, args.t0_s)
    except (measure.MeasureError, OSError) as error:
        return [], [str(error)]
    return [("settle_us", 1e6 * seconds)], []


def offset(args):
    try:
        t, out, reference = read_record(args, ["time", args.out, args.reference])
        t_begin = t[-1] - args.last_cycles / args.clock_hz
        instants = measure.clock_instants(args.clock_hz, args.sample_offset_s, t_begin, t[-1])
        if len(instants) < args.last_cycles:
            raise measure.MeasureError(f"only {len(instants)} samples in the last {args.last_cycles} cycles")
        level = measure.sample(t, out, instants).mean() - measure.sample(t, reference, instants).mean()
    except (measure.MeasureError, OSError) as error:
        return [], [str(error)]
    return [("vos_abs_mv", 1e3 * abs(level))], []


def enable(args):
    try:
        t, out, reference, en, rst = read_record(args, ["time", args.out, args.reference, "v(en)", args.rst])
        excursion = measure.enable_excursion(t, out, reference, en, rst)
    except (measure.MeasureError, OSError) as error:
        return [], [str(error)]
    return [("enable_excursion_mv", 1e3 * excursion)], []


def charge(args):
    try:
        t, clk, rst, vin_current, vcm_current = read_record(
            args, ["time", args.clk, args.rst, args.vin_current, args.vcm_current])
        sources = {"vin": vin_current, "vcm": vcm_current}
        threshold = 0.5 * float(np.max(clk))
        t_begin = t[0] + args.skip_cycles / args.clock_hz
        span = 0.5 / args.clock_hz
        starts = np.array([when for when, _ in measure.edges(t, clk, threshold)])
        starts = starts[(starts >= t_begin) & (starts + span <= t[-1])]
        if starts.size < 2 * args.min_cycles:
            raise measure.MeasureError(f"{starts.size} clock edges after the skip, {2 * args.min_cycles} are needed")
        if np.any(rst[t >= starts[0]] > threshold):
            raise measure.MeasureError(f"rst is high after {starts[0]:g} s, inside the measured stretch")

        figures = []
        for name, current in sources.items():
            # ngspice counts a source's current into its positive terminal, so the charge it delivers is the negative
            delivered = -measure.charge_per_edge(t, current, starts, span)
            figures += [(f"{name}_charge_max_pc", 1e12 * float(np.max(np.abs(delivered)))),
                        (f"{name}_charge_mean_pc", 1e12 * float(np.mean(np.abs(delivered))))]
            if name == "vcm":
                figures.append(("vcm_current_ua", 1e6 * float(np.sum(delivered)) / (starts.size * span)))
    except (measure.MeasureError, OSError) as error:
        return [], [str(error)]
    return figures, []


def psrr(args):
    try:
        t, out, supply = read_record(args, ["time", args.out, args.supply])
        t_begin = t[0] + args.skip_cycles / args.clock_hz
        _, out_fit, supply_fit = sampled_fits(t, out, supply, args.clock_hz, args.sample_offset_s,
                                              args.tone_hz, t_begin, t[-1])
        if out_fit.amplitude == 0 or supply_fit.amplitude == 0:
            raise measure.MeasureError(f"tone amplitude is zero (supply {supply_fit.amplitude:g}, "
                                       f"out {out_fit.amplitude:g})")
    except (measure.MeasureError, OSError) as error:
        return [], [str(error)]
    return [("psrr_db", 20 * math.log10(supply_fit.amplitude / out_fit.amplitude)),
            ("psrr_out_uv", 1e6 * out_fit.amplitude)], []


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: {message}\n")


def positive(text):
    value = float(text)
    if not (value > 0 and math.isfinite(value)):
        raise argparse.ArgumentTypeError(f"must be positive and finite, got {text}")
    return value


def operating_options(sub):
    """A run away from the nominal clock and duty, given as the nominal run's figures and the shares."""
    sub.add_argument("--clock", type=positive, default=1.0,
                     help="clock as a share of --clock-hz; tones scale with it and times with its inverse")
    sub.add_argument("--duty", type=positive, default=0.5,
                     help="CLK high share; the sample keeps its lead before the end of phase 2 (CLK low)")


def apply_operating_point(args):
    """Rescale the nominal clock's figures to the run's own clock and duty, in place."""
    if not hasattr(args, "duty"):
        return
    if not 0 < args.duty < 1:
        raise ValueError(f"--duty must lie between 0 and 1, got {args.duty:g}")
    if hasattr(args, "sample_offset_s"):
        lead = 0.5 / args.clock_hz - args.sample_offset_s
        args.clock_hz *= args.clock
        args.sample_offset_s = (1 - args.duty) / args.clock_hz - lead
    elif hasattr(args, "clock_hz"):
        args.clock_hz *= args.clock
    if getattr(args, "tone_hz", None) is not None:
        args.tone_hz *= args.clock
    for name in ("end_s", "from_s", "to_s"):
        if getattr(args, name, None) is not None:
            setattr(args, name, getattr(args, name) / args.clock)


def record_parser(commands, name, help_text):
    """A subcommand that reads one wrdata record sampled once a clock."""
    sub = commands.add_parser(name, help=help_text)
    sub.add_argument("--data", required=True)
    sub.add_argument("--clock-hz", type=positive, required=True)
    sub.add_argument("--end-s", type=positive, required=True, help="stop time of the deck's transient")
    sub.add_argument("--sample-offset-s", type=float, default=0.0)
    sub.add_argument("--out", default="v(vout)")
    operating_options(sub)
    return sub


def parser():
    top = Parser(prog="python3 -m magpie.post", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    tone_parser = record_parser(commands, "tone", "gain, fit residual, THD and power of a tone run")
    tone_parser.add_argument("--tone-hz", type=positive, required=True)
    tone_parser.add_argument("--skip-cycles", type=int, default=0)
    tone_parser.add_argument("--in", dest="input", default="v(vin)")
    tone_parser.add_argument("--thd", action="store_true")
    tone_parser.add_argument("--power", action="store_true")
    tone_parser.add_argument("--atten", default=None, metavar="NAME")
    tone_parser.add_argument("--resid-name", default="resid_db", metavar="NAME")
    tone_parser.add_argument("--from-s", type=float, default=None, help="start of the stretch to fit (record start)")
    tone_parser.add_argument("--to-s", type=float, default=None, help="end of the stretch to fit (record end)")
    tone_parser.add_argument("--record", default=None, metavar="FILE", help="also append the figures to FILE")
    tone_parser.set_defaults(run=tone)

    settle_parser = record_parser(commands, "settle", "settling time of a step")
    settle_parser.add_argument("--t0-s", type=float, required=True)
    settle_parser.add_argument("--target-from", required=True)
    settle_parser.add_argument("--step", type=float, required=True)
    settle_parser.add_argument("--tol", type=positive, required=True)
    settle_parser.set_defaults(run=settle)

    offset_parser = record_parser(commands, "offset", "output DC offset from VCM over the last cycles")
    offset_parser.add_argument("--last-cycles", type=int, required=True)
    offset_parser.add_argument("--reference", default="v(vcm)")
    offset_parser.set_defaults(run=offset)

    enable_parser = commands.add_parser("enable", help="largest distance of VOUT from VCM while EN starts the filter")
    enable_parser.add_argument("--data", required=True)
    enable_parser.add_argument("--end-s", type=positive, required=True, help="stop time of the deck's transient")
    enable_parser.add_argument("--out", default="v(vout)")
    enable_parser.add_argument("--reference", default="v(vcm)")
    enable_parser.add_argument("--rst", default="v(xdut.rst)")
    operating_options(enable_parser)
    enable_parser.set_defaults(run=enable)

    charge_parser = commands.add_parser("charge", help="charge that VIN and VCM deliver in the half period after each "
                                        "clock edge, and VCM's mean current")
    charge_parser.add_argument("--data", required=True)
    charge_parser.add_argument("--clock-hz", type=positive, required=True)
    charge_parser.add_argument("--end-s", type=positive, required=True, help="stop time of the deck's transient")
    charge_parser.add_argument("--skip-cycles", type=int, default=0)
    charge_parser.add_argument("--min-cycles", type=int, default=32, help="fewest whole cycles to measure")
    charge_parser.add_argument("--clk", default="v(clk)")
    charge_parser.add_argument("--rst", default="v(xdut.rst)")
    charge_parser.add_argument("--vin-current", default="i(vsig)")
    charge_parser.add_argument("--vcm-current", default="i(vcm_source)")
    charge_parser.set_defaults(run=charge)

    psrr_parser = record_parser(commands, "psrr", "supply tone against the same tone on VOUT, sampled once a clock")
    psrr_parser.add_argument("--tone-hz", type=positive, required=True)
    psrr_parser.add_argument("--skip-cycles", type=int, default=0)
    psrr_parser.add_argument("--supply", default="v(vdd)")
    psrr_parser.set_defaults(run=psrr)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    if getattr(args, "skip_cycles", 0) < 0:
        print("magpie.post: --skip-cycles must not be negative", file=sys.stderr)
        return 1
    try:
        apply_operating_point(args)
    except ValueError as error:
        print(f"magpie.post: {error}", file=sys.stderr)
        return 1
    figures, failures = args.run(args)
    lines = []
    for name, value in figures:
        if math.isfinite(value):
            lines.append(f"{name} = {value:g}")
        else:
            failures.append(f"{name} is {value}")
    for line in lines:
        print(line)
    if getattr(args, "record", None) and lines:
        with open(args.record, "a") as handle:
            handle.write("\n".join(lines) + "\n")
    for failure in failures:
        print(f"magpie.post: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
