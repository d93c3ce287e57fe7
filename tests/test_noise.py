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
CLOCK_HZ = 128e3
CLOCK_TO_EDGE = 37.65
CAPACITORS = {"cin": 213.0, "ct1": 155.3, "c21": 153.5, "ci1": 876.7, "c12": 146.6, "c32": 100.5,
              "ci2": 1007.3, "c23": 223.9, "ct3": 155.4, "ci3": 883.9}
LADDER = synth.Ladder(**CAPACITORS)

# hand figures for CAPACITORS at 27 C
KT_27C = 4.1440180e-21
KT_CHARGE = {1: 2.1623486e-3, 2: 4.1647381e-4, 3: 6.4398039e-4}  # kT (cin+ct1+c21, c32, ct3), (fF V)^2
INBAND_GAIN = {1: 1.1610928e-6, 2: 1.7572355e-6, 3: 5.1118230e-7}  # V2 per (fF V)^2, white, to fedge
DC_DIVISOR = 213.00237  # ct1 c32 / c12 + c21 ct3 / c23
DC_AMPLIFIER_GAIN = {1: 521.8 / DC_DIVISOR, 2: 155.3 * 247.1 / 146.6 / DC_DIVISOR, 3: 153.5 * 379.3 / 223.9 / DC_DIVISOR}

FLOOR = 1e-15  # V/sqrt(Hz), a density too small to count
FREQUENCY = np.logspace(0, 10, 201)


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


def simulated_amplifier_gain(capacitors_ff, k, x, periods=40):
    """|V3| per volt of a slow tone on amplifier K's input, from the charge balance at each summing node."""
    c = capacitors_ff
    steps = int(round(periods * CLOCK_TO_EDGE / x))
    n = np.arange(steps + 1)
    e = np.zeros((4, steps + 1))
    e[k] = np.cos(2 * np.pi * x / CLOCK_TO_EDGE * n)
    v1 = v2 = v3 = 0.0
    out = np.empty(steps + 1)
    for i in range(1, steps + 1):
        v1 = (c["ci1"] * v1 - c["c21"] * v2 + (c["ci1"] + c["ct1"] + c["c21"] + c["cin"]) * e[1, i]
              - c["ci1"] * e[1, i - 1]) / (c["ci1"] + c["ct1"])
        v2 = v2 + (c["c12"] * v1 - c["c32"] * v3 + (c["ci2"] + c["c12"] + c["c32"]) * e[2, i]
                   - c["ci2"] * e[2, i - 1]) / c["ci2"]
        v3 = (c["ci3"] * v3 + c["c23"] * v2 + (c["ci3"] + c["ct3"] + c["c23"]) * e[3, i]
              - c["ci3"] * e[3, i - 1]) / (c["ci3"] + c["ct3"])
        out[i] = v3
    tail = slice(steps // 2, steps + 1)
    phase = 2 * np.pi * x / CLOCK_TO_EDGE * n[tail]
    basis = np.column_stack([np.ones(phase.size), np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, out[tail], rcond=None)[0]
    return math.hypot(coefficients[1], coefficients[2])


def quiet_spectra():
    silent = (FREQUENCY, np.full_like(FREQUENCY, FLOOR))
    return {key: {index: silent for index in names} if isinstance(names, dict) else silent
            for key, names in noise.SPECTRA.items()}


def flat(density):
    return FREQUENCY, np.full_like(FREQUENCY, density)


def parts(spectra, temp_c=27.0, band_over_edge=1.0):
    return noise.estimate(CAPACITORS, spectra, temp_c, CLOCK_HZ, CLOCK_TO_EDGE, band_over_edge)


# spectra

def test_flat_spectrum_variance():
    frequency = np.linspace(0.0, 1e6, 101)
    assert noise.spectrum_variance(frequency, np.full_like(frequency, 1e-7)) == pytest.approx(1e-8)


def test_spectrum_must_increase():
    with pytest.raises(Exception, match="do not increase"):
        noise.spectrum_variance(np.array([0.0, 2.0, 1.0]), np.ones(3))


def test_variance_above_folds_from_nyquist():
    assert noise.variance_above(*flat(1e-8), 64e3) == pytest.approx(1e-16 * (1e10 - 64e3), rel=1e-6, abs=0)
    rc = 4 * KT_27C * 10e3 / (1 + (2 * np.pi * FREQUENCY * 10e3 * 1e-12) ** 2)
    assert noise.variance_above(FREQUENCY, np.sqrt(rc), 1.0) == pytest.approx(KT_27C / 1e-12, rel=0.01, abs=0)


@pytest.mark.parametrize("sweep", [np.logspace(3, 10, 141), np.logspace(0, 8, 161)])
def test_spectrum_must_span_the_sweep(sweep):
    with pytest.raises(Exception, match="1 to 1e[+]10 Hz is needed"):
        noise.variance_above(sweep, np.ones(sweep.size), 64e3)
    with pytest.raises(Exception, match="is needed"):
        noise.band_variance(sweep, np.ones(sweep.size), 3.4e3, lambda f: np.ones_like(f))


# ladder gains

def test_inband_gain_known():
    gains = noise.inband_gain(LADDER, CLOCK_TO_EDGE, 1.0)
    assert gains == pytest.approx([INBAND_GAIN[k] for k in (1, 2, 3)], rel=1e-6, abs=0)


def test_inband_gain_matches_time_domain():
    expected = sum(INBAND_GAIN.values())  # unit charge variance in every integrator
    assert simulated_inband_variance(CAPACITORS, 1.0) == pytest.approx(expected, rel=0.1, abs=0)


def test_amplifier_gain_at_dc_is_hand_value():
    gains = noise.amplifier_gain(LADDER, np.array([0.0]), CLOCK_TO_EDGE)
    for k in (1, 2, 3):
        assert float(gains[k - 1][0]) == pytest.approx(DC_AMPLIFIER_GAIN[k], rel=1e-6, abs=0)


@pytest.mark.parametrize("k", [1, 2, 3])
def test_amplifier_gain_matches_time_domain(k):
    x = 0.6
    gain = float(noise.amplifier_gain(LADDER, np.array([x]), CLOCK_TO_EDGE)[k - 1][0])
    assert simulated_amplifier_gain(CAPACITORS, k, x) == pytest.approx(gain, rel=1e-3, abs=0)


# the estimate, one source at a time

def test_kt_over_c_alone():
    """c12 and c23 are left to their spectra, which are silent here."""
    result = parts(quiet_spectra())
    assert result["kt_over_c"] == pytest.approx(sum(KT_CHARGE[k] * INBAND_GAIN[k] for k in (1, 2, 3)), rel=1e-6, abs=0)
    assert noise.uvrms(result["kt_over_c"]) == pytest.approx(59.76, abs=0.01)
    assert noise.uvrms(sum(result.values())) == pytest.approx(59.76, abs=0.01)


def test_kt_over_c_per_integrator():
    assert noise.BOLTZMANN * 300.15 == pytest.approx(KT_27C, rel=1e-7, abs=0)
    assert noise.kt_charge_variance(CAPACITORS, 27.0) == pytest.approx(KT_CHARGE, rel=1e-6, abs=0)


def test_sampled_branch_kt_over_c_from_spectrum():
    """An RC spectrum whose area is kT/c12 gives c12 its hand kT/C."""
    spectra = quiet_spectra()
    resistance = 20e3
    c12 = CAPACITORS["c12"] * 1e-15
    density = 4 * KT_27C * resistance / (1 + (2 * np.pi * FREQUENCY * resistance * c12) ** 2)
    spectra["sampling"][2] = (FREQUENCY, np.sqrt(density))
    expected = KT_27C * CAPACITORS["c12"] / 1e-15 * INBAND_GAIN[2]
    assert parts(spectra)["sampling"] == pytest.approx(expected, rel=0.01, abs=0)


def test_kt_over_c_scales_with_temperature():
    cold = parts(quiet_spectra(), temp_c=-20.0)["kt_over_c"]
    hot = parts(quiet_spectra(), temp_c=85.0)["kt_over_c"]
    assert hot / cold == pytest.approx(358.15 / 253.15, rel=1e-9, abs=0)


@pytest.mark.parametrize("k", [1, 2, 3])
def test_charge_across_ci(k):
    """10 nV/sqrt(Hz) across one Ci to 10 GHz leaves Ci^2 times its variance above fs/2 each clock."""
    spectra = quiet_spectra()
    spectra["across"][k] = flat(10e-9)
    ci = {1: 876.7, 2: 1007.3, 3: 883.9}[k]
    expected = ci ** 2 * 1e-16 * (1e10 - 64e3) * INBAND_GAIN[k]
    assert parts(spectra)["integrate"] == pytest.approx(expected, rel=1e-4, abs=0)


def test_charge_across_ci_figure():
    spectra = quiet_spectra()
    spectra["across"][2] = flat(10e-9)
    # 1007.3 fF x 1 mVrms each clock into integrator 2
    assert noise.uvrms(parts(spectra)["integrate"]) == pytest.approx(1335.3, abs=0.1)


@pytest.mark.parametrize("branch, k", [(146.6, 2), (223.9, 3)])
def test_sampled_amplifier_output(branch, k):
    spectra = quiet_spectra()
    spectra["sampling"][k] = flat(10e-9)
    expected = branch ** 2 * 1e-16 * (1e10 - 64e3) * INBAND_GAIN[k]
    assert parts(spectra)["sampling"] == pytest.approx(expected, rel=1e-4, abs=0)


def test_held_output():
    spectra = quiet_spectra()
    spectra["held"] = flat(10e-9)
    expected = 1e-16 * (1e10 - 64e3) * 2 / CLOCK_TO_EDGE
    assert parts(spectra)["held"] == pytest.approx(expected, rel=1e-4, abs=0)
    assert noise.uvrms(parts(spectra)["held"]) == pytest.approx(230.5, abs=0.1)


@pytest.mark.parametrize("k", [1, 2, 3])
def test_amplifier_low_frequency_near_dc(k):
    """100 nV/sqrt(Hz) at one amplifier's input, over a band too narrow for the ladder to shape."""
    spectra = quiet_spectra()
    spectra["amplifier"][k] = flat(100e-9)
    band = 0.01 * CLOCK_HZ / CLOCK_TO_EDGE
    expected = DC_AMPLIFIER_GAIN[k] ** 2 * 1e-14 * (band - 1.0)
    assert parts(spectra, band_over_edge=0.01)["amplifier"] == pytest.approx(expected, rel=2e-3, abs=0)


def test_amplifier_low_frequency_figure():
    spectra = quiet_spectra()
    spectra["amplifier"][1] = flat(100e-9)
    assert noise.uvrms(parts(spectra)["amplifier"]) == pytest.approx(14.52, abs=0.01)


def test_amplifier_flicker_is_not_dropped():
    """A 1/f density counts from the start of the sweep, not from 1 kHz."""
    spectra = quiet_spectra()
    spectra["amplifier"][1] = (FREQUENCY, 1e-6 / np.sqrt(FREQUENCY))
    value = parts(spectra, band_over_edge=0.01)["amplifier"]
    band = 0.01 * CLOCK_HZ / CLOCK_TO_EDGE
    assert value == pytest.approx(DC_AMPLIFIER_GAIN[1] ** 2 * 1e-12 * math.log(band), rel=2e-3, abs=0)


def test_anti_alias_in_band():
    spectra = quiet_spectra()
    spectra["anti_alias"] = flat(100e-9)
    band = CLOCK_HZ / CLOCK_TO_EDGE
    response = np.abs(synth.response(LADDER, np.linspace(0, 1, 2001), CLOCK_TO_EDGE)) ** 2
    expected = 1e-14 * band * float(np.mean(0.5 * (response[1:] + response[:-1])))
    assert parts(spectra)["anti_alias"] == pytest.approx(expected, rel=2e-3, abs=0)


# command line

def write_spectrum(path, density):
    lines = [" frequency         onoise_spectrum  "]
    lines += [f" {f: .10e}  {density: .10e} " for f in FREQUENCY]
    path.write_text("\n".join(lines) + "\n")


def write_spectra(folder, density, skip=()):
    for names in noise.SPECTRA.values():
        for name in names.values() if isinstance(names, dict) else [names]:
            if name not in skip:
                write_spectrum(folder / name, density)


def run_cli(folder, ladder):
    env = dict(os.environ, SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, "-m", "magpie.noise", "--dir", str(folder), "--ladder", str(ladder),
                           "--clock-hz", "128e3"], cwd=ROOT, capture_output=True, text=True, env=env)


def ladder_file(path):
    path.write_text(json.dumps({"clock_to_edge": CLOCK_TO_EDGE,
                                "capacitors": {n: {"realised_ff": v} for n, v in CAPACITORS.items()}}))
    return path


def test_cli_prints_figure(tmp_path):
    write_spectra(tmp_path, FLOOR)
    done = run_cli(tmp_path, ladder_file(tmp_path / "ladder.json"))
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "vn_uvrms" and float(value) == pytest.approx(59.76, abs=0.01)
    assert "kt_over_c 59.76 uVrms" in done.stderr


def test_cli_missing_spectrum_fails(tmp_path):
    write_spectra(tmp_path, 1e-9, skip=["noise_c23.dat"])
    done = run_cli(tmp_path, ladder_file(tmp_path / "ladder.json"))
    assert done.returncode == 1
    assert done.stdout == ""
    assert "noise_c23.dat" in done.stderr
