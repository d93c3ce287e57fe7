import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
TONE = 4e3
VCM = 0.9
STEP = 50e-9

# 100 kHz narrow and 400 kHz wide clocks, sampled on the grid k / fclk + 5 ns.
# The range change is at 1000.02 us, so its first wide sample is at 1002.505 us.
CHANGE = 1000.02e-6
END = 1500e-6
SEGMENTS = [f"first:0:{CHANGE}:100e3:5e-9", f"range:{CHANGE}:{END}:400e3:5e-9"]


def record(path, bump_v=0.0, bump_samples=0, end=END, phase=0.0, ringing_v=0.0):
    t = np.arange(0.0, end + STEP / 2, STEP)
    tone = 0.4 * np.sin(2 * np.pi * TONE * t)
    after = 0.4 * np.sin(2 * np.pi * TONE * t + phase)
    vout = VCM + np.where(t < CHANGE, tone, after)
    # a bump that covers exactly the first bump_samples wide samples after the change
    last = CHANGE + bump_samples * 2.5e-6
    vout += np.where((t > CHANGE) & (t < last), bump_v, 0.0)
    vout += np.where(t > CHANGE, ringing_v * np.sin(2 * np.pi * 30e3 * t), 0.0)
    lines = [" time                v(vout)             v(vcm)"]
    lines += [f" {a: .10e} {b: .10e} {VCM: .10e}" for a, b in zip(t, vout)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, end=END):
    command = [sys.executable, "-m", "magpie.recovery", "--data", str(path), "--end-s", str(end),
               "--tone-hz", str(TONE), "--fit-s", "125e-6"]
    for text in SEGMENTS:
        command += ["--segment", text]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_clean_change(tmp_path):
    code, figures = run(record(tmp_path / "mode.dat"))
    assert code == 0
    assert figures["recover_cycles"] == 0
    assert figures["step_mv"] < 0.01
    assert abs(figures["excursion_mv"] - 400) < 0.1


def test_bump_of_seven_samples(tmp_path):
    code, figures = run(record(tmp_path / "mode.dat", bump_v=0.010, bump_samples=7))
    assert code == 0
    assert figures["recover_cycles"] == 7
    assert abs(figures["step_mv"] - 10) < 0.01


def test_bump_under_one_percent(tmp_path):
    code, figures = run(record(tmp_path / "mode.dat", bump_v=0.003, bump_samples=7))
    assert figures["recover_cycles"] == 0


def test_ringing_that_never_settles(tmp_path):
    code, figures = run(record(tmp_path / "mode.dat", ringing_v=0.010))
    assert code == 1
    assert figures == {}


def test_truncated_record(tmp_path):
    code, figures = run(record(tmp_path / "mode.dat", end=1400e-6))
    assert code == 1
