"""The ladder model's parameters from block runs at the run's corner and seed, and its figures."""

import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from magpie import measure
from magpie.post import positive

ROOT = pathlib.Path(__file__).resolve().parents[1]
HALF_POWER_DB = -10 * math.log10(2)
FEDGE_HZ = {0: 3.4e3, 1: 13.6e3}
FCLK_HZ = {0: 128e3, 1: 512e3}
RANGE_NAMES = {0: "narrow", 1: "wide"}

CAPACITORS = ["cin", "ct1", "c21", "ci1", "c12", "c32", "ci2", "c23", "ct3", "ci3"]
DECK_VALUES = {
    "model_caps.sp": ["cap_cin", "cap_c23", "cap_ci2", "cap_c21", "cap_ci3ct3", "cap_ci1ct1",
                      "cap_c12", "cap_ci1", "cap_ci3", "cap_c32", "leak_1"],
    "model_gain.sp": [f"gain{k}_{name}" for name in ("narrow", "wide") for k in (1, 2, 3)],
    "model_aa.sp": ["r_narrow", "c_aa_narrow", "r_wide", "c_aa_wide"],
    "model_settle.sp": [],
}
SETTLE_RECORDS = {0: ("settle_narrow.dat", "settle_narrow_slow.dat"), 1: ("settle_wide.dat", "settle_wide_slow.dat")}
SETTLE_COLUMNS = ["time", "v(v1a)", "v(v1b)", "v(v2a)", "v(v2b)", "v(v3a)", "v(v3b)",
                  "v(p1ea)", "v(p2ea)", "v(p1eb)", "v(p2eb)", "v(rst)", "v(vdd)"]
SETTLE_PHASES = {1: ("p1", "p2"), 2: ("p2", "p1"), 3: ("p1", "p2")}
SETTLE_LEAD_S = 10e-9
SETTLE_SLOWER = 5
RUNTIME_OBJECTS = ["verilated.o", "verilated_threads.o"]
DELAY_TONES = [0.05 * k for k in range(1, 21)]
DELAY_STEP = 0.01
PRINTED = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class ModelError(RuntimeError):
    pass


# block runs

def prepare(folder, header=None, deck=None):
    """header.spice and parts.spice in the run folder; a post step takes the header from its own deck."""
    folder = pathlib.Path(folder)
    if header and pathlib.Path(header).is_file():
        if pathlib.Path(header).resolve() != (folder / "header.spice").resolve():
            shutil.copyfile(header, folder / "header.spice")
    elif deck:
        lines = []
        for line in pathlib.Path(deck).read_text().splitlines():
            if line.strip().lower() == ".include cells.spice":
                break
            lines.append(line)
        else:
            raise ModelError(f"{deck} has no '.include cells.spice' line to end its header at")
        (folder / "header.spice").write_text("\n".join(lines) + "\n")
    else:
        raise ModelError("no header: neither SIGNOFF_HEADER nor the run's deck is there")
    if not (folder / "cells.spice").is_file():
        raise ModelError(f"{folder}/cells.spice is missing")
    parts = [ROOT / "build/ladder/arrays.spice", ROOT / "netlist/integ2.spice", ROOT / "netlist/integ3.spice"]
    for part in parts:
        if not part.is_file():
            raise ModelError(f"{part} is missing (make all)")
    (folder / "parts.spice").write_text("".join(f".include {part}\n" for part in parts))
    point = operating_point()
    (folder / "operating.spice").write_text(
        f".param clock={point['clock']:.9g} duty={point['duty']:.9g} iref={point['iref']:.9g}\n")


def operating_point():
    """Clock share, CLK duty and IREF of the run, from the sign-off's parameters where it sets them."""
    point = {"clock": 1.0, "duty": 0.5, "iref": 1e-6}
    for name in point:
        text = os.environ.get(f"SIGNOFF_{name.upper()}", "")
        if text:
            point[name] = float(text)
    if not (0.5 <= point["clock"] <= 2 and 0 < point["duty"] < 1 and 0 < point["iref"] < 1e-5):
        raise ModelError(f"operating point {point} is outside what the block runs are set for")
    return point


def spice_init(folder):
    """The kit's ngspice settings (hsa parameter rules, no model check), as every sign-off deck runs with."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    spinit = kit / "libs.tech/ngspice/spinit"
    if not spinit.is_file():
        raise ModelError(f"{spinit} is missing")
    (pathlib.Path(folder) / ".spiceinit").write_text(spinit.read_text() + "set num_threads=1\n")
    return {**os.environ, "SPICE_USERINIT_DIR": str(pathlib.Path(folder).resolve())}


def run_deck(name, folder):
    folder = pathlib.Path(folder)
    shutil.copyfile(ROOT / "benches" / name, folder / name)
    log = folder / (pathlib.Path(name).stem + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=spice_init(folder))
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise ModelError(f"{name} failed (exit {done.returncode}): {'; '.join(errors[:3]) or 'see ' + str(log)}")
    values = {key: float(value) for key, value in PRINTED.findall(text)}
    missing = [key for key in DECK_VALUES[name] if key not in values or not math.isfinite(values[key])]
    if missing:
        raise ModelError(f"{name} printed no {', '.join(missing)}")
    return values


def held_steps(path):
    """First whole step of each integrator after reset, in copies a and b, from one held level to the next.

    Each level is sampled SETTLE_LEAD_S before its copy's own hold phase lets go of its early line,
    where nothing in that copy switches."""
    columns = dict(zip(SETTLE_COLUMNS, measure.read_columns(path, SETTLE_COLUMNS)))
    t = columns["time"]
    level = float(np.median(columns["v(vdd)"])) / 2
    resets = measure.falling_edges(t, columns["v(rst)"], level)
    if resets.size != 1:
        raise measure.MeasureError(f"reset falls {resets.size} times in {path}, once is expected")
    start = resets[0]

    steps, lengths = {}, []
    for copy in "ab":
        edges = {phase: measure.edges(t, columns[f"v({phase}e{copy})"], level) for phase in ("p1", "p2")}
        for k, (integrate, hold) in SETTLE_PHASES.items():
            rises = [when for when, high in edges[integrate] if high and when > start]
            hold_falls = np.array([when for when, high in edges[hold] if not high])
            if not rises:
                raise measure.MeasureError(f"integrator {k}{copy} never integrates after reset in {path}")
            falls = [when for when, high in edges[integrate] if not high and when > rises[0]]
            before = hold_falls[(hold_falls < rises[0]) & (hold_falls - SETTLE_LEAD_S > start)]
            after = hold_falls[hold_falls > falls[0]] if falls else hold_falls[:0]
            if before.size == 0 or after.size == 0:
                raise measure.MeasureError(f"integrator {k}{copy} has no held level on both sides of its "
                                           f"first step after reset in {path}")
            began, held = measure.sample(t, columns[f"v(v{k}{copy})"], [before[-1] - SETTLE_LEAD_S,
                                                                        after[0] - SETTLE_LEAD_S])
            steps[k, copy] = float(held - began)
            lengths.append(falls[0] - rises[0])
    return steps, min(lengths)


def settle_errors(fast_path, slow_path):
    """Share of each integrator's step lost at the clock, against the same step with phases ten times longer.

    Each step is copy a's less copy b's (inputs dv above and below VCM). Every output drifts by 1 to 2 V/s
    alike in both copies, and over the slow step that drift alone would read as a few 1e-3."""
    fast, fast_phase = held_steps(fast_path)
    slow, slow_phase = held_steps(slow_path)
    if slow_phase < SETTLE_SLOWER * fast_phase:
        raise measure.MeasureError(f"phases in {slow_path} ({slow_phase:.3g} s) are not {SETTLE_SLOWER} times "
                                   f"as long as in {fast_path} ({fast_phase:.3g} s)")
    errors = []
    for k in SETTLE_PHASES:
        settled = slow[k, "a"] - slow[k, "b"]
        clocked = fast[k, "a"] - fast[k, "b"]
        if abs(settled) < 20e-3:
            raise measure.MeasureError(f"integrator {k}'s step in {slow_path} is {settled:.3g} V, too small to read")
        errors.append((settled - clocked) / settled)
    return errors


def block_parameters(folder):
    values = {}
    for name in DECK_VALUES:
        values.update(run_deck(name, folder))
    if values["leak_1"] > 0.05:
        raise ModelError(f"Cin's charge reading is {values['leak_1']:.3g} resistive, a switch state is wrong")

    caps = {
        "cin": values["cap_cin"], "c21": values["cap_c21"], "ci1": values["cap_ci1"],
        "ct1": values["cap_ci1ct1"] - values["cap_ci1"], "c12": values["cap_c12"], "c32": values["cap_c32"],
        "ci2": values["cap_ci2"], "c23": values["cap_c23"], "ci3": values["cap_ci3"],
        "ct3": values["cap_ci3ct3"] - values["cap_ci3"],
    }
    params = {name.upper(): caps[name] for name in CAPACITORS}
    for range_q, name in RANGE_NAMES.items():
        errors = settle_errors(*(pathlib.Path(folder) / name for name in SETTLE_RECORDS[range_q]))
        for k in (1, 2, 3):
            params[f"GAIN{k}_{name.upper()}"] = values[f"gain{k}_{name}"]
            params[f"SETTLE{k}_{name.upper()}"] = errors[k - 1]
    params["R_NARROW"] = values["r_narrow"]
    params["R_WIDE"] = values["r_wide"]
    params["C_AA"] = 0.5 * (values["c_aa_narrow"] + values["c_aa_wide"])

    bad = [key for key, value in params.items()
           if not math.isfinite(value) or (value <= 0 and not key.startswith("SETTLE"))]
    if bad:
        raise ModelError(f"block runs gave unusable {', '.join(bad)}")
    return params


# the model

def build(params, folder):
    """Verilator build of the model with the run's parameters, in the run folder."""
    target = pathlib.Path(folder) / "model_obj"
    overrides = [f"-G{key}={value:.9e}" for key, value in sorted(params.items())]
    command = ["verilator", "--cc", str(ROOT / "model/ladder.sv"), "--exe", str(ROOT / "model/driver.cpp"),
               "--Mdir", str(target), "-o", "ladder_model", "-Wall", "-Wno-DECLFILENAME"] + overrides
    log = pathlib.Path(folder) / "model_build.log"
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)

        # The Verilator runtime takes no parameter, so the objects of make model's nominal build
        # are copied in and only the model and its driver are compiled (5 s in place of 13 s).
        nominal = ROOT / "build/model"
        if done.returncode == 0 and all((nominal / name).is_file() for name in RUNTIME_OBJECTS):
            for name in RUNTIME_OBJECTS:
                shutil.copyfile(nominal / name, target / name)
                shutil.copyfile(nominal / name.replace(".o", ".d"), target / name.replace(".o", ".d"))
        if done.returncode == 0:
            done = subprocess.run(["make", "-C", str(target), "-f", "Vladder.mk", "-j", "1"],
                                  stdout=handle, stderr=subprocess.STDOUT)
    binary = target / "ladder_model"
    if done.returncode != 0 or not binary.is_file():
        raise ModelError(f"the model did not build, see {log}")
    return binary


def run_tone(binary, folder, range_q, freq, amp, cycles, fclk=None):
    """VOUT at the end of every phase 2 of one tone run, at the range's own clock unless fclk is given."""
    out = pathlib.Path(folder) / "model_tone.dat"
    fclk = FCLK_HZ[range_q] if fclk is None else fclk
    done = subprocess.run([str(binary), "--fclk", repr(float(fclk)), "--range", str(range_q),
                           "--freq", repr(float(freq)), "--amp", repr(float(amp)), "--cycles", str(cycles),
                           "--out", str(out)], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"the model stopped (exit {done.returncode}): {done.stderr.strip()}")
    _, vout = measure.read_columns(out, ["time", "vout"])
    if vout.size != cycles:
        raise ModelError(f"the model wrote {vout.size} samples, {cycles} were asked for")
    return vout


def tone_gain_db(binary, folder, range_q, freq, amp=0.1, cycles=600, skip=200, fclk=None):
    fclk = FCLK_HZ[range_q] if fclk is None else fclk
    vout = run_tone(binary, folder, range_q, freq, amp, cycles, fclk)
    fit = measure.sine_fit(vout[skip:], fclk, freq)
    return 20 * math.log10(fit.amplitude / amp)


def f3db_hz(binary, folder, range_q, iterations=16, clock=1.0):
    """Half-power frequency, by bisection between 1.2 and 1.6 times the ripple edge, at a share of the clock."""
    fclk = clock * FCLK_HZ[range_q]
    low, high = 1.2 * clock * FEDGE_HZ[range_q], 1.6 * clock * FEDGE_HZ[range_q]
    if not (tone_gain_db(binary, folder, range_q, low, fclk=fclk) > HALF_POWER_DB
            > tone_gain_db(binary, folder, range_q, high, fclk=fclk)):
        raise ModelError(f"the {RANGE_NAMES[range_q]} response does not cross -3 dB between {low:g} and {high:g} Hz")
    for _ in range(iterations):
        mid = 0.5 * (low + high)
        if tone_gain_db(binary, folder, range_q, mid, fclk=fclk) > HALF_POWER_DB:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def atten_db(binary, folder, range_q):
    """Attenuation at four times the ripple edge."""
    return -tone_gain_db(binary, folder, range_q, 4 * FEDGE_HZ[range_q], amp=0.4)


def tone_phase(binary, folder, range_q, freq, amp=0.1, cycles=2000, skip=400):
    """Phase of VOUT at the end of phase 2 against the driver's input, amp sin(2 pi freq t).

    The skip is over 30 time constants of the slowest pole at either range, so the fit sees the
    steady state alone."""
    fclk = FCLK_HZ[range_q]
    vout = run_tone(binary, folder, range_q, freq, amp, cycles)
    out_phase = measure.tone_phase(vout[skip:], fclk, freq, (skip + 1) / fclk)
    return measure.wrapped(out_phase + math.pi / 2)


def group_delays(binary, folder, range_q):
    """Group delay at each tone of DELAY_TONES, from two tones DELAY_STEP of the ripple edge to either side."""
    fedge = FEDGE_HZ[range_q]
    result = []
    for share in DELAY_TONES:
        low, high = (share - DELAY_STEP) * fedge, (share + DELAY_STEP) * fedge
        delay = measure.group_delay_s(low, tone_phase(binary, folder, range_q, low),
                                      high, tone_phase(binary, folder, range_q, high))
        result.append((share * fedge, delay))
    return result


def model_from_blocks(folder, header=None, deck=None):
    prepare(folder, header=header, deck=deck)
    params = block_parameters(folder)
    (pathlib.Path(folder) / "model_params.json").write_text(json.dumps(params, indent=2) + "\n")
    return build(params, folder), params


# commands

def figures(args):
    binary, _ = model_from_blocks(args.dir, header=os.environ.get("SIGNOFF_HEADER"))
    clock = operating_point()["clock"]
    return [(f"f3db_{RANGE_NAMES[r]}_khz", 1e-3 * f3db_hz(binary, args.dir, r, clock=clock)) for r in (0, 1)]


def transistor_figures(path, keys):
    """Figures that a bench's post step recorded, refused before any block run if one is missing."""
    figures = {key: float(value) for key, value in PRINTED.findall(pathlib.Path(path).read_text())}
    missing = [key for key in keys if key not in figures or not math.isfinite(figures[key])]
    if missing:
        raise ModelError(f"{path} holds no {', '.join(missing)}")
    return figures


def agree(args):
    names = {range_q: f"atten_{name}_db" for range_q, name in RANGE_NAMES.items()}
    transistor = transistor_figures(args.transistor, names.values())
    binary, _ = model_from_blocks(args.dir, header=None, deck=pathlib.Path(args.dir) / "run.sp")
    result = []
    for range_q, key in names.items():
        modelled = atten_db(binary, args.dir, range_q)
        print(f"magpie.model: {RANGE_NAMES[range_q]} attenuation {modelled:.3f} dB in the model, "
              f"{transistor[key]:.3f} dB on the transistors", file=sys.stderr)
        result.append((f"agree_{RANGE_NAMES[range_q]}_db", abs(modelled - transistor[key])))
    return result


def gain(args):
    transistor = transistor_figures(args.transistor, ["gain_db"])["gain_db"]
    binary, _ = model_from_blocks(args.dir, header=None, deck=pathlib.Path(args.dir) / "run.sp")
    range_q = {name: range_q for range_q, name in RANGE_NAMES.items()}[args.range]
    clock_hz, tone_hz = args.clock * args.clock_hz, args.clock * args.tone_hz
    modelled = tone_gain_db(binary, args.dir, range_q, tone_hz, amp=args.amp, fclk=clock_hz)
    print(f"magpie.model: gain at {tone_hz:g} Hz and a {clock_hz:g} Hz clock {modelled:.4f} dB "
          f"in the model, {transistor:.4f} dB on the transistors", file=sys.stderr)
    return [(args.name, modelled - transistor)]


def delay(args):
    binary, _ = model_from_blocks(args.dir, header=os.environ.get("SIGNOFF_HEADER"))
    lines = ["range tone_hz group_delay_us"]
    result = []
    for range_q, name in RANGE_NAMES.items():
        delays = group_delays(binary, args.dir, range_q)
        lines += [f"{name} {freq:.6g} {1e6 * value:.6g}" for freq, value in delays]
        values = [value for _, value in delays]
        result += [(f"group_delay_{name}_us", 1e6 * values[0]),
                   (f"group_delay_{name}_max_us", 1e6 * max(values)),
                   (f"group_delay_{name}_variation_us", 1e6 * (max(values) - min(values)))]
    (pathlib.Path(args.dir) / "group_delay.txt").write_text("\n".join(lines) + "\n")
    return result


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m magpie.model", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)
    figures_parser = commands.add_parser("figures", help="block runs, then the model's -3 dB corners")
    figures_parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), required=not os.environ.get("SIGNOFF_DIR"))
    figures_parser.set_defaults(run=figures)
    agree_parser = commands.add_parser("agree", help="block runs from the stop bench's folder, then the model "
                                       "against its transistor attenuation")
    agree_parser.add_argument("--dir", required=True)
    agree_parser.add_argument("--transistor", required=True, help="file of the stop bench's atten lines")
    agree_parser.set_defaults(run=agree)
    gain_parser = commands.add_parser("gain", help="block runs from a tone bench's folder, then the model's gain "
                                      "at its tone and clock less its transistor gain")
    gain_parser.add_argument("--dir", required=True)
    gain_parser.add_argument("--transistor", required=True, help="file of the tone bench's gain line")
    gain_parser.add_argument("--range", required=True, choices=list(RANGE_NAMES.values()))
    gain_parser.add_argument("--clock-hz", required=True, type=positive)
    gain_parser.add_argument("--tone-hz", required=True, type=positive)
    gain_parser.add_argument("--clock", type=positive, default=1.0, help="clock as a share of --clock-hz, "
                             "which scales the tone alike")
    gain_parser.add_argument("--amp", type=positive, default=0.4, help="tone amplitude at VIN (V)")
    gain_parser.add_argument("--name", required=True, help="name of the printed difference")
    gain_parser.set_defaults(run=gain)
    delay_parser = commands.add_parser("delay", help="block runs, then the model's group delay over the passband")
    delay_parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), required=not os.environ.get("SIGNOFF_DIR"))
    delay_parser.set_defaults(run=delay)
    args = top.parse_args(argv)

    try:
        results = args.run(args)
    except (ModelError, measure.MeasureError, OSError, ValueError) as error:
        print(f"magpie.model: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        if not math.isfinite(value):
            print(f"magpie.model: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
