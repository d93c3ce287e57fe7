import json
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from magpie import noise, synth

ROOT = pathlib.Path(__file__).resolve().parents[1]
CLOCK_TO_EDGE = 37.65
CAPACITORS = {"cin": 213.0, "ct1": 155.3, "c21": 153.5, "ci1": 876.7, "c12": 146.6, "c32": 100.5,
              "ci2": 1007.3, "c23": 223.9, "ct3": 155.4, "ci3": 883.9}


def simulated_inband_variance(capacitors_ff, charge_rms, steps=1 << 16, seed=7):
    """Runs the ladder's difference equations with white charge added to every integrator."""
    c = capacitors_ff
    rng = np.random.default_rng(seed)
    q = rng.normal(0.0, charge_rms, (3, steps))
    v1 = v2 = v3 = 0.0
    out = np.empty(steps)
    for n in range(steps):
        v1 = (c["ci1"] * v1 - c["c21"] * v2 + q[0, n]) / (c["ci1"] + c["ct1"])
        v2 = v2 + (c["c12"] * v1 - c["c32"] * v3 + q[1, n]) / c["ci2"]
        v3 = (c["ci3"] * v3 + c["c23"] * v2 + q[2, n]) / (c["ci3"] + c["ct3"])
        out[n] = v3
    spectrum = np.abs(np.fft.rfft(out)) ** 2 / steps ** 2
    frequency = np.fft.rfftfreq(steps)
    band = (frequency > 0) & (frequency <= 1.0 / CLOCK_TO_EDGE)
    return 2 * float(np.sum(spectrum[band]))


def test_flat_spectrum_variance():
    frequency = np.linspace(0.0, 1e6, 101)
    assert noise.spectrum_variance(frequency, np.full_like(frequency, 1e-7)) == pytest.approx(1e-8)


def test_spectrum_must_increase():
    with pytest.raises(Exception, match="do not increase"):
        noise.spectrum_variance(np.array([0.0, 2.0, 1.0]), np.ones(3))


def test_inband_gain_matches_time_domain():
    ladder = synth.Ladder(**CAPACITORS)
    gains = noise.inband_gain(ladder, CLOCK_TO_EDGE, 1.0)
    expected = sum(gains)  # unit charge variance in every integrator
    assert simulated_inband_variance(CAPACITORS, 1.0) == pytest.approx(expected, rel=0.1)


def test_estimate_scales_with_temperature_and_amplifier_noise():
    quiet = {1: 0.0, 2: 0.0, 3: 0.0}
    cold = noise.estimate_uvrms(CAPACITORS, quiet, -20.0, CLOCK_TO_EDGE, 1.0)
    hot = noise.estimate_uvrms(CAPACITORS, quiet, 85.0, CLOCK_TO_EDGE, 1.0)
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 253.15), rel=1e-9)
    loud = noise.estimate_uvrms(CAPACITORS, {1: 1e-8, 2: 1e-8, 3: 1e-8}, -20.0, CLOCK_TO_EDGE, 1.0)
    assert loud > 2 * cold


def test_kt_over_c_alone(tmp_path):
    """With silent amplifiers the figure is the branches' kT/C through the ladder."""
    ladder = synth.Ladder(**CAPACITORS)
    gains = noise.inband_gain(ladder, CLOCK_TO_EDGE, 1.0)
    kt = noise.BOLTZMANN * 300.15
    expected = 0.0
    for k, names in noise.BRANCHES.items():
        expected += kt * sum(CAPACITORS[n] for n in names) * 1e-15 / 1e-30 * gains[k - 1]
    value = noise.estimate_uvrms(CAPACITORS, {1: 0.0, 2: 0.0, 3: 0.0}, 27.0, CLOCK_TO_EDGE, 1.0)
    assert value == pytest.approx(1e6 * math.sqrt(expected), rel=1e-9)
    assert 30 < value < 300


def write_spectrum(path, density):
    frequency = np.logspace(3, 8, 101)
    lines = [" frequency         onoise_spectrum  "]
    lines += [f" {f: .10e}  {density: .10e} " for f in frequency]
    path.write_text("\n".join(lines) + "\n")


def run_cli(folder, ladder):
    env = dict(os.environ, SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, "-m", "magpie.noise", "--dir", str(folder), "--ladder", str(ladder)],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def ladder_file(path):
    path.write_text(json.dumps({"clock_to_edge": CLOCK_TO_EDGE,
                                "capacitors": {n: {"realised_ff": v} for n, v in CAPACITORS.items()}}))
    return path


def test_cli_prints_figure(tmp_path):
    for k in (1, 2, 3):
        write_spectrum(tmp_path / f"noise_i{k}.dat", 1e-9)
    done = run_cli(tmp_path, ladder_file(tmp_path / "ladder.json"))
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "vn_uvrms" and float(value) > 0


def test_cli_missing_spectrum_fails(tmp_path):
    for k in (1, 2):
        write_spectrum(tmp_path / f"noise_i{k}.dat", 1e-9)
    done = run_cli(tmp_path, ladder_file(tmp_path / "ladder.json"))
    assert done.returncode == 1
    assert done.stdout == ""
