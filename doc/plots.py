"""Typical curves of the datasheet, from a sign-off run's figures and the model's records."""

import argparse
import csv
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = {"tt": 1.8, "ss_cold": 1.71, "ff_hot": 1.89}
MARKERS = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}
RANGES = {"narrow": 128e3, "wide": 512e3}
COLOURS = {"narrow": "tab:blue", "wide": "tab:orange"}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# (range, tone in Hz, row, bench, bench figure, sign to make it a gain)
POINTS = [
    ("narrow", 1e3, "gain_narrow", "tone_narrow", "gain_db", 1),
    ("narrow", 4.72e3, "edge_narrow_tt", "edge_narrow", "gain_db", 1),
    ("narrow", 13.6e3, "atten_narrow", "stop", "atten_narrow_db", -1),
    ("wide", 4.08e3, "gain_wide", "tone_wide", "gain_db", 1),
    ("wide", 18.89e3, "edge_wide", "edge_wide", "gain_db", 1),
    ("wide", 54.4e3, "atten_wide", "stop", "atten_wide_db", -1),
]

POWER = {"narrow": ("power_narrow", "tone_narrow"), "wide": ("power_wide", "tone_wide")}

SPECTRUM_MAX_HZ = 12e3

WIDTH_IN = 6.4
DPI = 100


class PlotError(Exception):
    pass


# inputs

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def text_lines(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        return path.read_text().splitlines()
    except UnicodeDecodeError:
        raise PlotError(f"{path}: not a text file") from None


def read_values(path):
    """Figures of a sign-off run by (row, corner). Rows with a qualified place are skipped."""
    lines = csv.reader(text_lines(path))
    header = next(lines, None)
    if header != VALUES_HEADER:
        raise PlotError(f"{path}: header is {header}, expected {VALUES_HEADER}")
    figures = {}
    for line_number, fields in enumerate(lines, start=2):
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path} line {line_number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, value = fields[:3]
        if where not in CORNERS or value == "":
            continue
        figures[(row, where)] = number(value, f"{path} line {line_number}")
    if not figures:
        raise PlotError(f"{path}: no figure at any of {', '.join(CORNERS)}")
    return figures


def read_bench_figure(path, name):
    """One `name = value` line of a bench's post-processing log."""
    if not path.is_file():
        return None
    for line in text_lines(path):
        key, _, value = line.partition("=")
        if key.strip() == name and value.strip():
            return number(value.strip(), f"{path}: {name}")
    raise PlotError(f"{path}: no {name} line")


def figure(values, spec_dir, row, bench, name, corner):
    """A row's figure at a corner, or its bench's own figure where the row is held at tt only."""
    if (row, corner) in values:
        return values[(row, corner)]
    value = read_bench_figure(spec_dir / bench / corner / "post.log", name)
    if value is None:
        raise PlotError(f"no {row} at {corner} in {spec_dir / 'values.csv'}, "
                        f"and no {spec_dir / bench / corner / 'post.log'}")
    return value


def read_record(path, columns):
    """Two-column record with a header after any comment lines, frequency first and ascending."""
    text = text_lines(path)
    comments = 0
    while comments < len(text) and text[comments].startswith("#"):
        comments += 1
    lines = csv.reader(text[comments:])
    header = next(lines, None)
    if header != columns:
        raise PlotError(f"{path}: header is {header}, expected {columns}")
    rows = []
    for line_number, fields in enumerate(lines, start=comments + 2):
        if len(fields) != 2:
            raise PlotError(f"{path} line {line_number}: {len(fields)} fields, expected 2")
        rows.append([number(field, f"{path} line {line_number}") for field in fields])
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} data lines, at least 2 needed")
    frequency = [row[0] for row in rows]
    if frequency[0] < 0 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise PlotError(f"{path}: frequencies must be ascending and not negative")
    return frequency, [row[1] for row in rows]


# figures

def save(canvas, path, note):
    canvas.text(0.01, 0.005, note, fontsize=7, color="0.35", ha="left", va="bottom")
    canvas.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py", "Source": note})
    plt.close(canvas)
    print(f"wrote {path}")


def transistor_points(values, spec_dir):
    return [(name, tone, corner, sign * figure(values, spec_dir, row, bench, bench_name, corner))
            for corner in CORNERS for name, tone, row, bench, bench_name, sign in POINTS]


def supply_currents(values, spec_dir):
    return {name: [figure(values, spec_dir, row, bench, "power_uw", corner) / supply
                   for corner, supply in CORNERS.items()]
            for name, (row, bench) in POWER.items()}


def plot_response(sweeps, points, run, records_run, out_dir):
    canvas, (whole, passband) = plt.subplots(2, 1, figsize=(WIDTH_IN, 6.4), height_ratios=[3, 2])
    for name, (frequency, gain) in sweeps.items():
        khz = [f / 1e3 for f in frequency]
        label = f"{name}, fs = {RANGES[name] / 1e3:.0f} kHz"
        whole.semilogx(khz, gain, color=COLOURS[name], lw=1.2, label=f"model, {label}")
        passband.semilogx(khz, gain, color=COLOURS[name], lw=1.2)

    for name, tone, corner, gain in points:
        for axes in (whole, passband):
            axes.plot(tone / 1e3, gain, MARKERS[corner], color=COLOURS[name], mfc="none", ms=6)
    for corner, marker in MARKERS.items():
        whole.plot([], [], marker, color="0.2", mfc="none", label=f"transistors, {corner}")

    whole.set_ylim(-60, 5)
    whole.set_ylabel("gain (dB)")
    whole.set_title("Frequency response", fontsize=10)
    whole.legend(fontsize=7, ncol=2, loc="lower left")
    whole.grid(True, which="both", lw=0.3)

    passband.set_xlim(0.15, 20)
    passband.set_ylim(-1.0, 0.5)
    passband.axhspan(-0.5, 0.5, color="0.9", zorder=0)
    passband.set_xlabel("frequency (kHz)")
    passband.set_ylabel("passband (dB)")
    passband.grid(True, which="both", lw=0.3)

    canvas.tight_layout(rect=(0, 0.03, 1, 1))
    save(canvas, out_dir / "response.png", f"Curves: model, {records_run}. Points: transistors, {run}.")


def shown_spectrum(path):
    frequency, level = read_record(path, ["freq_hz", "dbv"])
    shown = [(f / 1e3, value) for f, value in zip(frequency, level) if f <= SPECTRUM_MAX_HZ]
    if len(shown) < 2:
        raise PlotError(f"{path}: fewer than 2 bins up to {SPECTRUM_MAX_HZ / 1e3:g} kHz")
    return shown


def plot_spectrum(shown, records_run, out_dir):
    canvas, axes = plt.subplots(figsize=(WIDTH_IN, 3.6))
    axes.plot([f for f, _ in shown], [value for _, value in shown], color="tab:blue", lw=0.6)
    axes.axvline(3.4, color="0.5", lw=0.8, ls="--")
    axes.set_xlim(0, shown[-1][0])
    levels = [value for _, value in shown]
    axes.set_ylim(max(min(levels), -160) - 5, max(levels) + 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("VOUT (dBV rms per bin)")
    axes.set_title("VOUT spectrum, 1 kHz tone at 0.4 V peak, narrow range", fontsize=10)
    axes.grid(True, lw=0.3)

    canvas.tight_layout(rect=(0, 0.04, 1, 1))
    save(canvas, out_dir / "spectrum_1k.png", f"Model, {records_run}.")


def plot_current(currents_by_range, run, out_dir):
    canvas, axes = plt.subplots(figsize=(WIDTH_IN, 3.4))
    width = 0.35
    for offset, (name, currents) in enumerate(currents_by_range.items()):
        places = [index + (offset - 0.5) * width for index in range(len(CORNERS))]
        bars = axes.bar(places, currents, width, color=COLOURS[name], label=f"{name} range")
        axes.bar_label(bars, fmt="%.1f", fontsize=7)

    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels([f"{corner}, {supply} V" for corner, supply in CORNERS.items()])
    axes.set_ylabel("supply current (uA)")
    axes.set_title("Supply current, IREF included, tone running", fontsize=10)
    axes.legend(fontsize=8, loc="upper left", ncol=2)
    axes.margins(y=0.3)
    axes.grid(True, axis="y", lw=0.3)

    canvas.tight_layout(rect=(0, 0.05, 1, 1))
    save(canvas, out_dir / "supply_current.png",
         f"Transistors, {run}. Mean supply power of the tone testbench divided by the corner's VDD.")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=pathlib.Path, required=True,
                        help="values.csv of a sign-off run of signoff/magpie_ladder.toml")
    parser.add_argument("--records", type=pathlib.Path, required=True,
                        help="folder with sweep_narrow.csv, sweep_wide.csv and spectrum_1k.csv")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    parser.add_argument("--run", required=True, help="names the sign-off run, printed under its figures")
    parser.add_argument("--records-run", required=True, help="names the run of the records, printed under its curves")
    args = parser.parse_args(argv)

    # every input is read before the first PNG is written, so a bad one leaves the old set whole
    try:
        values = read_values(args.values)
        points = transistor_points(values, args.values.parent)
        currents = supply_currents(values, args.values.parent)
        sweeps = {name: read_record(args.records / f"sweep_{name}.csv", ["freq_hz", "gain_db"]) for name in RANGES}
        spectrum = shown_spectrum(args.records / "spectrum_1k.csv")
    except (PlotError, csv.Error) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    plot_response(sweeps, points, args.run, args.records_run, args.out)
    plot_spectrum(spectrum, args.records_run, args.out)
    plot_current(currents, args.run, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
