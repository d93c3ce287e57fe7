import json
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIOD = 1e-6
STEP = 10e-9
CYCLES = 84
VCM = 0.9
DV = 0.15
CAPACITORS = {"cin": 213.0, "ct1": 155.0, "ci1": 880.0}


def record(path, gain_error=0.0, rst_falls=(4.75,), cycles=CYCLES):
    """Two ideal slices at +-DV: phase 1 in the first half of each period, where the charge moves."""
    t = np.arange(0.0, cycles * PERIOD + STEP / 2, STEP)
    phase = (t / PERIOD) % 1.0
    p2 = np.where(phase >= 0.5, 1.8, 0.0)
    rst = np.full_like(t, 1.8)
    for fall in rst_falls:
        rst = np.where((t >= fall * PERIOD) & (t < (fall + 20) * PERIOD), 0.0, rst)

    cin = CAPACITORS["cin"] * (1 + gain_error)
    leak = CAPACITORS["ci1"] / (CAPACITORS["ci1"] + CAPACITORS["ct1"])
    step = cin / (CAPACITORS["ci1"] + CAPACITORS["ct1"])
    held = np.zeros_like(t)
    level = 0.0
    released = rst_falls[0] * PERIOD
    per_cycle = round(PERIOD / STEP)
    for index, time in enumerate(t):
        if time > released and index % per_cycle == 0:
            level = leak * level + step * DV
        held[index] = level
    lines = [" time v(v1a) v(v1b) v(p2) v(rst) v(vdd)"]
    lines += [f" {a:.10e} {VCM + b:.10e} {VCM - b:.10e} {c:.10e} {d:.10e} 1.8" for a, b, c, d in zip(t, held, p2, rst)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, data, end=CYCLES * PERIOD):
    ladder = tmp_path / "ladder.json"
    ladder.write_text(json.dumps({"capacitors": {name: {"target_ff": value} for name, value in CAPACITORS.items()}}))
    command = [sys.executable, "-m", "magpie.slice", "--data", str(data), "--end-s", str(end),
               "--ladder", str(ladder), "--dv", str(DV)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stderr


def test_ideal_slice_meets_the_synthesis(tmp_path):
    code, figures, _ = run(tmp_path, record(tmp_path / "slice.dat"))
    assert code == 0
    assert figures["transfer_err_pct"] < 0.01
    assert figures["settled_err_pct"] < 0.01


def test_a_larger_input_capacitor_shows_in_both_figures(tmp_path):
    code, figures, _ = run(tmp_path, record(tmp_path / "slice.dat", gain_error=0.01))
    assert code == 0
    assert abs(figures["transfer_err_pct"] - 1.0) < 0.01
    assert abs(figures["settled_err_pct"] - 1.0) < 0.01


def test_a_second_reset_is_refused(tmp_path):
    code, figures, error = run(tmp_path, record(tmp_path / "slice.dat", rst_falls=(4.75, 30.75)))
    assert code == 1 and not figures
    assert "reset falls 2 times" in error


def test_an_unsettled_output_is_refused(tmp_path):
    data = record(tmp_path / "slice.dat", cycles=50)
    code, figures, error = run(tmp_path, data, end=50 * PERIOD)
    assert code == 1 and not figures
    assert "still moves" in error
