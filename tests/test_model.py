import json
import math
import pathlib

import numpy as np
import pytest

from magpie import measure, model, synth

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIOD = 1e-6
STEP = 5e-9
VCM = 0.9
COLUMNS = ["time", "v(v1a)", "v(v1b)", "v(v2a)", "v(v2b)", "v(v3a)", "v(v3b)", "v(p1a)", "v(p2a)", "v(rst)", "v(vdd)"]


# settling record: phase 2 in the first half of each period, phase 1 in the second

def integrator_wave(t, starts, steps, errors):
    """A difference that moves by (1 - error) of each step in its integrate phase and the rest in its hold."""
    level = np.zeros_like(t)
    base = 0.0
    for start, step, error in zip(starts, steps, errors):
        end = start + 0.485 * PERIOD
        ramp = np.clip((t - start) / (0.4 * PERIOD), 0, 1) * (1 - error) * step
        tail = np.clip((t - end) / (0.3 * PERIOD), 0, 1) * error * step
        level = np.where(t >= start, base + ramp + tail, level)
        base += step
    return level


def settle_record(path, steps=None, errors=None, rst_falls=(1.25,), cycles=6):
    t = np.arange(0.0, cycles * PERIOD + STEP / 2, STEP)
    phase = (t / PERIOD) % 1.0
    p2 = np.where((phase > 0.01) & (phase < 0.49), 1.8, 0.0)
    p1 = np.where((phase > 0.51) & (phase < 0.99), 1.8, 0.0)
    rst = np.full_like(t, 1.8)
    for fall in rst_falls:
        rst = np.where((t >= fall * PERIOD) & (t < (fall + 1.5) * PERIOD), 0.0, rst)
    steps = steps or {1: [0.1, 0.05], 2: [0.08, 0.02], 3: [0.06, 0.03]}
    errors = errors or {1: [0.002, 0.002], 2: [-0.001, -0.001], 3: [0.0005, 0.0005]}

    # integrators 1 and 3 integrate from 1.51 periods on, integrator 2 from 2.01
    first = {1: 1.51, 2: 2.01, 3: 1.51}
    columns = [t]
    for k in (1, 2, 3):
        starts = [(first[k] + n) * PERIOD for n in range(len(steps[k]))]
        difference = integrator_wave(t, starts, steps[k], errors[k])
        columns += [VCM + difference / 2, VCM - difference / 2]
    columns += [p1, p2, rst, np.full_like(t, 1.8)]
    lines = [" " + " ".join(COLUMNS)]
    lines += [" " + " ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_settling_errors_are_read_per_integrator(tmp_path):
    errors = model.settle_errors(settle_record(tmp_path / "settle.dat"))
    assert errors == pytest.approx([0.002, -0.001, 0.0005], abs=1e-6)


def test_the_largest_step_is_used_in_either_order(tmp_path):
    larger_first = {1: [0.2, 0.05], 2: [0.2, 0.05], 3: [0.2, 0.05]}
    larger_last = {1: [0.05, 0.2], 2: [0.05, 0.2], 3: [0.05, 0.2]}
    errors_first = {k: [0.002, 0.01] for k in (1, 2, 3)}
    errors_last = {k: [0.01, 0.002] for k in (1, 2, 3)}
    assert model.settle_errors(settle_record(tmp_path / "a.dat", larger_first, errors_first)) == \
        pytest.approx([0.002] * 3, abs=1e-6)
    assert model.settle_errors(settle_record(tmp_path / "b.dat", larger_last, errors_last)) == \
        pytest.approx([0.002] * 3, abs=1e-6)


def test_steps_too_small_to_read_are_refused(tmp_path):
    small = {k: [0.005, 0.004] for k in (1, 2, 3)}
    with pytest.raises(measure.MeasureError, match="no integrator step"):
        model.settle_errors(settle_record(tmp_path / "settle.dat", steps=small))


def test_a_second_reset_and_a_missing_column_are_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="reset falls 2 times"):
        model.settle_errors(settle_record(tmp_path / "twice.dat", rst_falls=(1.25, 3.25)))
    path = settle_record(tmp_path / "short.dat")
    text = path.read_text().replace("v(p2a)", "v(p2x)")
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match="no column"):
        model.settle_errors(path)


def test_header_is_taken_from_the_deck_and_a_deck_without_cells_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.temp 27\n.include cells.spice\nxdut a b c\n")
    model.prepare(tmp_path, deck=deck)
    assert (tmp_path / "header.spice").read_text() == "* run at tt\n.temp 27\n"
    deck.write_text("* run at tt\n.temp 27\n")
    with pytest.raises(model.ModelError, match="no '.include cells.spice'"):
        model.prepare(tmp_path, deck=deck)


# the model itself, against the synthesis's difference equations

def ideal_parameters():
    ladder = json.loads((ROOT / "build/ladder/ladder.json").read_text())
    params = {name.upper(): item["realised_ff"] * 1e-15 for name, item in ladder["capacitors"].items()}
    for k in (1, 2, 3):
        for name in ("NARROW", "WIDE"):
            params[f"GAIN{k}_{name}"] = 1e12
            params[f"SETTLE{k}_{name}"] = 0.0
    params.update(R_NARROW=1.0, R_WIDE=1.0, C_AA=1e-9)
    return ladder, params


@pytest.fixture(scope="module")
def ideal_model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    ladder, params = ideal_parameters()
    return folder, model.build(params, folder), synth.Ladder(**{
        name: item["realised_ff"] for name, item in ladder["capacitors"].items()})


def test_ideal_model_follows_the_synthesis(ideal_model):
    folder, binary, ladder = ideal_model
    for freq in (1e3, 4.72e3, 13.6e3):
        expected = float(synth.gain_db(ladder, freq / 3.4e3, 128e3 / 3.4e3))
        assert model.tone_gain_db(binary, folder, 0, freq) == pytest.approx(expected, abs=0.01)
    expected_f3db = synth.f3db(ladder, 128e3 / 3.4e3) * 3.4e3
    assert model.f3db_hz(binary, folder, 0) == pytest.approx(expected_f3db, rel=5e-4)
    wide = float(synth.gain_db(ladder, 4.0, 512e3 / 13.6e3))
    assert -model.atten_db(binary, folder, 1) == pytest.approx(wide, abs=0.01)


def test_anti_alias_pole_takes_its_share(tmp_path):
    ladder, params = ideal_parameters()
    params["R_NARROW"] = 1 / (2 * math.pi * 2e3 * params["C_AA"])
    binary = model.build(params, tmp_path)
    ideal = float(synth.gain_db(synth.Ladder(**{
        name: item["realised_ff"] for name, item in ladder["capacitors"].items()}), 1e3 / 3.4e3, 128e3 / 3.4e3))
    pole = -10 * math.log10(1 + 0.25)
    assert model.tone_gain_db(binary, tmp_path, 0, 1e3) == pytest.approx(ideal + pole, abs=0.02)


def test_a_missing_model_binary_fails(tmp_path):
    with pytest.raises(OSError):
        model.tone_gain_db(tmp_path / "no_model", tmp_path, 0, 1e3)
