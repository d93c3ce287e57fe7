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
SETTLE_RECORDS = {0: "settle_narrow.dat", 1: "settle_wide.dat"}
RUNTIME_OBJECTS = ["verilated.o", "verilated_threads.o"]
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


def settle_errors(path):
    """Unsettled fraction of the largest step of each integrator after reset, from the two ladders' difference."""
    names = ["time", "v(v1a)", "v(v1b)", "v(v2a)", "v(v2b)", "v(v3a)", "v(v3b)", "v(p1a)", "v(p2a)", "v(rst)", "v(vdd)"]
    t, v1a, v1b, v2a, v2b, v3a, v3b, p1, p2, rst, vdd = measure.read_columns(path, names)
    level = float(np.median(vdd)) / 2
    falls = {name: measure.falling_edges(t, wave, level) for name, wave in (("p1", p1), ("p2", p2), ("rst", rst))}
    if falls["rst"].size != 1:
        raise measure.MeasureError(f"reset falls {falls['rst'].size} times in {path}, once is expected")
    start = falls["rst"][0]
    errors = []
    for difference, integrate, hold in ((v1a - v1b, "p1", "p2"), (v2a - v2b, "p2", "p1"), (v3a - v3b, "p1", "p2")):
        best = None
        for end in falls[integrate][falls[integrate] > start]:
            after = falls[hold][falls[hold] > end]
            before = falls[hold][falls[hold] < end]
            if after.size == 0 or before.size == 0:
                continue
            ended, held, began = measure.sample(t, difference, [end - 1e-9, after[0] - 50e-9, before[-1] - 50e-9])
            if best is None or abs(held - began) > abs(best[1] - best[2]):
                best = (ended, held, began)
        if best is None or abs(best[1] - best[2]) < 10e-3:
            raise measure.MeasureError(f"no integrator step of at least 10 mV after reset in {path}")
        ended, held, began = best
        errors.append(float((held - ended) / (held - began)))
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
        errors = settle_errors(pathlib.Path(folder) / SETTLE_RECORDS[range_q])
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


def run_tone(binary, folder, range_q, freq, amp, cycles):
    """VOUT at the end of every phase 2 of one tone run."""
    out = pathlib.Path(folder) / "model_tone.dat"
    done = subprocess.run([str(binary), "--fclk", repr(FCLK_HZ[range_q]), "--range", str(range_q),
                           "--freq", repr(float(freq)), "--amp", repr(float(amp)), "--cycles", str(cycles),
                           "--out", str(out)], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"the model stopped (exit {done.returncode}): {done.stderr.strip()}")
    _, vout = measure.read_columns(out, ["time", "vout"])
    if vout.size != cycles:
        raise ModelError(f"the model wrote {vout.size} samples, {cycles} were asked for")
    return vout


def tone_gain_db(binary, folder, range_q, freq, amp=0.1, cycles=600, skip=200):
    vout = run_tone(binary, folder, range_q, freq, amp, cycles)
    fit = measure.sine_fit(vout[skip:], FCLK_HZ[range_q], freq)
    return 20 * math.log10(fit.amplitude / amp)


def f3db_hz(binary, folder, range_q, iterations=16):
    """Half-power frequency, by bisection between 1.2 and 1.6 times the ripple edge."""
    low, high = 1.2 * FEDGE_HZ[range_q], 1.6 * FEDGE_HZ[range_q]
    if not (tone_gain_db(binary, folder, range_q, low) > HALF_POWER_DB > tone_gain_db(binary, folder, range_q, high)):
        raise ModelError(f"the {RANGE_NAMES[range_q]} response does not cross -3 dB between {low:g} and {high:g} Hz")
    for _ in range(iterations):
        mid = 0.5 * (low + high)
        if tone_gain_db(binary, folder, range_q, mid) > HALF_POWER_DB:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def atten_db(binary, folder, range_q):
    """Attenuation at four times the ripple edge."""
    return -tone_gain_db(binary, folder, range_q, 4 * FEDGE_HZ[range_q], amp=0.4)


def model_from_blocks(folder, header=None, deck=None):
    prepare(folder, header=header, deck=deck)
    params = block_parameters(folder)
    (pathlib.Path(folder) / "model_params.json").write_text(json.dumps(params, indent=2) + "\n")
    return build(params, folder), params


# commands

def figures(args):
    binary, _ = model_from_blocks(args.dir, header=os.environ.get("SIGNOFF_HEADER"))
    return [(f"f3db_{RANGE_NAMES[r]}_khz", 1e-3 * f3db_hz(binary, args.dir, r)) for r in (0, 1)]


def agree(args):
    transistor = {key: float(value) for key, value in PRINTED.findall(pathlib.Path(args.transistor).read_text())}
    binary, _ = model_from_blocks(args.dir, header=None, deck=pathlib.Path(args.dir) / "run.sp")
    result = []
    for range_q, name in RANGE_NAMES.items():
        key = f"atten_{name}_db"
        if key not in transistor:
            raise ModelError(f"{args.transistor} holds no {key}")
        modelled = atten_db(binary, args.dir, range_q)
        print(f"magpie.model: {name} attenuation {modelled:.3f} dB in the model, "
              f"{transistor[key]:.3f} dB on the transistors", file=sys.stderr)
        result.append((f"agree_{name}_db", abs(modelled - transistor[key])))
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
