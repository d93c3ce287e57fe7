import json
import math
import sys

import numpy as np
import pytest

from magpie import measure, model, records

FS = 128e3
SAMPLES = 1 << 14
PARAMS = {"CIN": 214.27e-15, "CT1": 155.89e-15, "C21": 154.08e-15, "CI1": 882.91e-15, "C12": 147.01e-15,
          "C32": 101.03e-15, "CI2": 1010.32e-15, "C23": 224.11e-15, "CT3": 155.89e-15, "CI3": 882.91e-15}
FREQUENCY = np.logspace(0, 10, 201)


def tone(amplitude, freq, count=SAMPLES, phase=0.3):
    return amplitude * np.cos(2 * np.pi * freq / FS * np.arange(count) + phase)


# in-band rms

def test_band_rms_of_white_noise():
    sigma = 1e-3
    samples = np.random.default_rng(3).normal(0.0, sigma, 1 << 16)
    expected = sigma * math.sqrt(2 * 3.4e3 / FS)
    assert records.band_rms(samples, FS, 3.4e3) == pytest.approx(expected, rel=0.04)


def test_band_rms_of_tones_in_and_out_of_band():
    inside = records.band_rms(tone(0.2, 1.1e3) + 0.05, FS, 3.4e3)
    assert inside == pytest.approx(0.2 / math.sqrt(2), rel=1e-3)
    assert records.band_rms(tone(0.2, 10.3e3), FS, 3.4e3) < 1e-4


@pytest.mark.parametrize("samples", [np.array([0.0, 1.0, 2.0]), np.r_[tone(0.1, 1e3, 64), np.nan]])
def test_band_rms_refuses_short_or_garbled_records(samples):
    with pytest.raises(measure.MeasureError):
        records.band_rms(samples, FS, 3.4e3)


# tone spectrum

def test_tone_figures_of_known_harmonics():
    samples = tone(0.4, 1e3) + tone(4e-3, 2e3, phase=1.0) - tone(4e-4, 3e3) + tone(1e-4, 2.5e3) + 0.9
    figures = records.tone_figures(samples, FS, 1e3, 3.4e3)
    assert figures["fundamental_v"] == pytest.approx(0.4, rel=1e-9)
    assert figures["thd_pct"] == pytest.approx(100 * math.hypot(4e-3, 4e-4) / 0.4, rel=1e-6)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["floor_uvrms"] == pytest.approx(1e6 * 1e-4 / math.sqrt(2), rel=1e-6)


def test_tone_figures_refuse_a_tone_that_is_not_coherent():
    with pytest.raises(measure.MeasureError, match="periods"):
        records.tone_figures(tone(0.4, 1.001e3), FS, 1.001e3, 3.4e3)


def test_tone_figures_refuse_a_garbled_record():
    samples = tone(0.4, 1e3)
    samples[100] = np.inf
    with pytest.raises(measure.MeasureError):
        records.tone_figures(samples, FS, 1e3, 3.4e3)


# amplifier noise as white charge

def test_amplifier_charge_of_a_flat_density():
    density = np.full(FREQUENCY.size, 20e-9)
    variance = records.amplifier_charge_variance(FREQUENCY, density, 0.0, 500.0, FS, 3.4e3)
    assert variance == pytest.approx(FS / 2 * (20e-9 * 500.0) ** 2, rel=1e-6)


def test_amplifier_charge_refuses_a_short_spectrum():
    with pytest.raises(measure.MeasureError):
        records.amplifier_charge_variance(FREQUENCY[:150], np.full(150, 20e-9), 0.0, 500.0, FS, 3.4e3)


# ladder decay

def test_cycle_matrix_against_the_difference_equations():
    c = {name.lower(): value / 1e-15 for name, value in PARAMS.items()}
    columns = []
    for start in np.eye(3):
        v1, v2, v3 = start
        v2 = v2 + (c["c12"] * v1 - c["c32"] * v3) / c["ci2"]
        v1 = (c["ci1"] * v1 - c["c21"] * v2) / (c["ci1"] + c["ct1"])
        v3 = (c["ci3"] * v3 + c["c23"] * v2) / (c["ci3"] + c["ct3"])
        columns.append([v1, v2, v3])
    assert np.allclose(records.cycle_matrix(PARAMS), np.array(columns).T, rtol=1e-12, atol=0)
    radius = max(abs(np.linalg.eigvals(np.array(columns).T)))
    assert records.slowest_decay_cycles(PARAMS) == pytest.approx(-1 / math.log(radius), rel=1e-9)


def test_uncoupled_integrator_two_never_decays():
    lossless = dict(PARAMS, C21=0.0, C12=0.0, C32=0.0, C23=0.0)
    with pytest.raises(model.ModelError, match="does not decay"):
        records.slowest_decay_cycles(lossless)


# inputs

def test_load_params_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(model.ModelError, match="no such"):
        records.load_params(tmp_path / "none.json")
    short = tmp_path / "short.json"
    short.write_text(json.dumps({key: value for key, value in PARAMS.items() if key != "CI2"}))
    with pytest.raises(model.ModelError, match="CI2"):
        records.load_params(short)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(dict(PARAMS, GAIN1_NARROW=float("nan"))))
    with pytest.raises(model.ModelError, match="GAIN1_NARROW"):
        records.load_params(garbled)


def fake_model(tmp_path, body):
    script = tmp_path / "fake_model"
    script.write_text(f"#!{sys.executable}\nimport sys\nout = sys.argv[sys.argv.index('--out') + 1]\n{body}\n")
    script.chmod(0o755)
    return script


def test_run_tone_refuses_a_short_record(tmp_path):
    binary = fake_model(tmp_path, "open(out, 'w').write('time vout\\n1e-6 0.9\\n2e-6 0.9\\n')")
    assert model.run_tone(binary, tmp_path, 0, 1e3, 0.1, 2).size == 2
    with pytest.raises(model.ModelError, match="2 samples"):
        model.run_tone(binary, tmp_path, 0, 1e3, 0.1, 3)


def test_run_tone_refuses_a_failed_run(tmp_path):
    binary = fake_model(tmp_path, "sys.exit('no model')")
    with pytest.raises(model.ModelError, match="no model"):
        model.run_tone(binary, tmp_path, 0, 1e3, 0.1, 2)


def test_command_fails_without_figures_on_a_missing_file(tmp_path, capsys):
    assert records.main(["sweep", "--params", str(tmp_path / "none.json"), "--out-dir", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out
