import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from magpie import synth

RATIO = 37.65
ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "magpie.synth", *args],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("ladder")
    done = run_cli("--order", "3", "--ripple-db", "0.1", "--clock-to-edge", "37.65", "--out-dir", str(out))
    assert done.returncode == 0, done.stderr
    return out, json.loads((out / "ladder.json").read_text()), (out / "arrays.spice").read_text(), done.stdout


# prototypes

def test_butterworth_third_order():
    assert synth.prototype(3, 0) == pytest.approx([1.0, 2.0, 1.0], abs=5e-5)
    assert synth.prototype(3, kind="butterworth") == pytest.approx([1.0, 2.0, 1.0], abs=5e-5)


def test_chebyshev_third_order():
    assert synth.prototype(3, 0.1) == pytest.approx([1.0316, 1.1474, 1.0316], abs=5e-5)


def test_prototype_response_matches_closed_form():
    g = synth.prototype(3, 0.1)
    omega = np.linspace(0, 4, 81)
    eps2 = 10 ** 0.01 - 1
    chebyshev = np.where(omega <= 1, np.cos(3 * np.arccos(np.minimum(omega, 1))),
                         np.cosh(3 * np.arccosh(np.maximum(omega, 1))))
    expected = 1 / np.sqrt(1 + eps2 * chebyshev ** 2)
    assert np.abs(synth.prototype_response(g, omega)) == pytest.approx(expected, rel=1e-9)
    assert synth.prototype_3db(g) == pytest.approx(1.3890, abs=1e-4)


# malformed input

@pytest.mark.parametrize("order", [0, -3, 4, 3.5, 3.0, "3", None, True])
def test_bad_order_raises(order):
    with pytest.raises(ValueError, match="order"):
        synth.prototype(order, 0.1)


@pytest.mark.parametrize("ripple", [-0.1, float("nan"), float("inf"), 10.0, "0.1", None])
def test_bad_ripple_raises(ripple):
    with pytest.raises(ValueError, match="ripple"):
        synth.prototype(3, ripple)


def test_butterworth_even_order_allowed_but_not_buildable():
    assert synth.prototype(2, 0) == pytest.approx([math.sqrt(2)] * 2)
    with pytest.raises(ValueError, match="three integrators"):
        synth.synthesise(order=5, ripple_db=0.1)


@pytest.mark.parametrize("args, message", [
    (["--order", "0"], "order must be at least 1"),
    (["--order", "-1"], "order must be at least 1"),
    (["--order", "4"], "even"),
    (["--order", "2.5"], "whole number"),
    (["--order", "three"], "whole number"),
    (["--ripple-db", "-1"], "must not be negative"),
    (["--ripple-db", "nan"], "finite"),
    (["--ripple-db", "inf"], "finite"),
    (["--ripple-db", "10"], "outside"),
    (["--ripple-db", "lots"], "number of dB"),
])
def test_bad_input_cli(tmp_path, args, message):
    done = run_cli(*args, "--out-dir", str(tmp_path / "out"))
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""
    assert not (tmp_path / "out").exists()


# z-domain model

def simulate(ladder, x, cycles=3000):
    """Charge equations stepped in time, for a check of the phasor model."""
    theta = 2 * math.pi * x / RATIO
    v1 = v2 = v3 = 0.0
    L = ladder
    vin_samples, out_samples = [], []
    for n in range(1, cycles):
        vin = math.cos(theta * (n - 0.5))
        v1 = (L.ci1 * v1 + L.cin * vin - L.c21 * v2) / (L.ci1 + L.ct1)
        v2 = v2 + (L.c12 * v1 - L.c32 * v3) / L.ci2
        v3_next = (L.ci3 * v3 + L.c23 * v2) / (L.ci3 + L.ct3)
        vin_samples.append(math.cos(theta * (n + 0.5)))
        out_samples.append(v3)
        v3 = v3_next
    tail = slice(cycles // 2, None)
    n = np.arange(len(out_samples))[tail]
    basis = np.column_stack([np.cos(theta * n), np.sin(theta * n)])
    a_out = np.linalg.lstsq(basis, np.array(out_samples)[tail], rcond=None)[0]
    a_in = np.linalg.lstsq(basis, np.array(vin_samples)[tail], rcond=None)[0]
    return complex(a_out[0], -a_out[1]) / complex(a_in[0], -a_in[1])


@pytest.mark.parametrize("x", [0.3, 1.0, 1.4, 4.0])
def test_phasor_model_matches_time_steps(built, x):
    ladder = synth.Ladder(**built[1]["ratios"])
    expected = simulate(ladder, x)
    assert synth.response(ladder, x, RATIO) == pytest.approx(expected, rel=1e-6)


def test_ldi_ratios():
    assert synth.ldi_ratios(synth.prototype(3, 0.1), RATIO) == pytest.approx([6.19, 6.88, 6.19], abs=0.01)


# scaling and figures

def test_unscaled_peaks(built):
    peaks = built[1]["node_peaks_unscaled"]
    assert 1.40 < peaks[0] / peaks[2] < 1.55
    assert 1.40 < peaks[1] / peaks[2] < 1.55


def test_scaled_peaks_equal(built):
    peaks = built[1]["node_peaks"]
    assert max(peaks) / min(peaks) < 1.01
    assert synth.node_peaks(synth.Ladder(**built[1]["ratios"]), RATIO) == pytest.approx(peaks, rel=1e-6)


def test_scaled_branches(built):
    ratios = built[1]["ratios"]
    assert 1.33 < ratios["cin"] / ratios["ct1"] < 1.43
    assert ratios["c32"] == pytest.approx(0.69, abs=0.03)
    assert ratios["c23"] == pytest.approx(1.45, abs=0.05)


def test_dc_gain_exact(built):
    assert built[1]["design"]["dc_gain_db"] == pytest.approx(0, abs=1e-9)


def test_realised_3db(built):
    assert abs(built[1]["realised"]["f3db_over_fedge"] / 1.389 - 1) < 0.005


def test_realised_gain_at_0p3_fedge(built):
    realised = built[1]["realised"]
    assert abs(realised["gain_0p3_fedge_db"] - realised["prototype_gain_0p3_fedge_db"]) < 0.05


def test_realised_attenuation(built):
    assert 30 < built[1]["realised"]["atten_4fedge_db"] < 32


def test_rejects_off_target_set(built):
    result = json.loads(json.dumps(built[1]))
    result["realised"]["f3db_over_fedge"] *= 1.006
    with pytest.raises(ValueError, match="-3 dB point"):
        synth.check_realised(result)
    result = json.loads(json.dumps(built[1]))
    result["realised"]["gain_0p3_fedge_db"] += 0.06
    with pytest.raises(ValueError, match="0.3 fedge"):
        synth.check_realised(result)


# units

def test_smallest_branch_either_order():
    assert synth.smallest_branch({"a": 0.7, "b": 1.4}) == ("a", 0.7)
    assert synth.smallest_branch({"a": 1.4, "b": 0.7}) == ("b", 0.7)


def test_unit_is_smallest(built):
    data = built[1]
    unit = data["unit"]
    side = unit["side_um"]
    assert round(side / 0.005) * 0.005 == pytest.approx(side, abs=1e-9)
    assert 2 * (side + 0.15) ** 2 == pytest.approx(unit["ff"])
    assert 100 < unit["ff"] < 106
    smallest = min(cap["target_ff"] for cap in data["capacitors"].values())
    assert unit["target_ff"] == pytest.approx(smallest)
    assert min(cap["units"] for cap in data["capacitors"].values()) == pytest.approx(1.0)


def test_every_capacitor_at_least_one_unit(built):
    data = built[1]
    for cap in data["capacitors"].values():
        assert cap["units"] >= 1 - 1e-9
        assert cap["realised_ff"] >= data["unit"]["ff"] * (1 - 1e-9)
        assert cap["realised_ff"] / cap["target_ff"] == pytest.approx(data["unit"]["ff"] / data["unit"]["target_ff"],
                                                                       rel=2e-3)


def test_fractional_rectangles_track_unit(built):
    data = built[1]
    side = data["unit"]["side_um"]
    unit_ratio = 4 / (side + 0.15)
    count = 0
    for cap in data["capacitors"].values():
        fraction = cap["fractional"]
        if fraction is None:
            assert cap["units"] == pytest.approx(round(cap["units"]), abs=0.002)
            continue
        count += 1
        w, l = fraction["w_um"] + 0.15, fraction["l_um"] + 0.15
        assert 2 * (w + l) / (w * l) == pytest.approx(unit_ratio, rel=0.005)
        assert 1 < fraction["units"] < 2
        assert fraction["ff"] / data["unit"]["ff"] == pytest.approx(fraction["units"], rel=1e-3)
        for dimension in (fraction["w_um"], fraction["l_um"]):
            assert round(dimension / 0.005) * 0.005 == pytest.approx(dimension, abs=1e-9)
    assert count >= 1


@pytest.mark.parametrize("units, expected", [
    (1.0, (1, 0.0)), (3.001, (3, 0.0)), (2.9995, (3, 0.0)), (2.5, (1, 1.5)), (1.3, (0, 1.3)),
])
def test_split_units(units, expected):
    whole, fraction = synth.split_units(units)
    assert whole == expected[0]
    assert fraction == pytest.approx(expected[1])


def test_arrays_file(built):
    data, text = built[1], built[2]
    assert text.splitlines()[0].startswith("* Generated by magpie.synth")
    assert not re.search(r"\b(m|mult)\s*=", text, re.IGNORECASE)
    subckts = dict(re.findall(r"^\.subckt carr_(\w+) top bot\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL))
    assert sorted(subckts) == sorted(synth.BRANCHES)
    for name, body in subckts.items():
        cap = data["capacitors"][name]
        lines = body.strip().splitlines()
        expected = cap["whole_units"] + (1 if cap["fractional"] else 0)
        assert len(lines) == expected
        names = [line.split()[0] for line in lines]
        assert names == [f"xu{index}" for index in range(1, expected + 1)]
        total = 0.0
        for line in lines:
            fields = line.split()
            assert fields[1:4] == ["top", "bot", "sky130_fd_pr__cap_mim_m3_1"]
            w = float(fields[4].removeprefix("w="))
            l = float(fields[5].removeprefix("l="))
            total += synth.mim_ff(w, l)
        assert total == pytest.approx(cap["realised_ff"])


def test_table_printed(built):
    assert "ci2" in built[3] and "f3dB" in built[3]


def test_butterworth_cli(tmp_path):
    done = run_cli("--ripple-db", "0", "--out-dir", str(tmp_path))
    assert done.returncode == 0, done.stderr
    data = json.loads((tmp_path / "ladder.json").read_text())
    assert data["kind"] == "butterworth"
    assert data["prototype"]["g"] == pytest.approx([1, 2, 1], abs=5e-5)
    assert data["realised"]["f3db_over_fedge"] == pytest.approx(1.0, rel=0.005)
