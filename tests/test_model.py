import json
import math
import pathlib
import re
import sys
import tomllib

import numpy as np
import pytest

from magpie import measure, model, synth

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIOD = 1e-6
STEP = 1e-9
VCM = 0.9


# settling records: phase 2 in the first half of each period, phase 1 in the second

def early_line(t, period, phase, delay=0.0):
    """An early phase line, high from 1 % to 48.5 % of its half of the period."""
    position = ((t - delay) / period) % 1.0 - (0.5 if phase == 1 else 0.0)
    return np.where((position > 0.01) & (position < 0.485), 1.8, 0.0)


def integrator_level(t, period, first, steps, errors):
    """Steps that ramp in over the first half of each integrate phase and then hold, short by error."""
    level = np.zeros_like(t)
    for number, (step, error) in enumerate(zip(steps, errors)):
        start = (first + number) * period
        level += np.clip((t - start) / (0.24 * period), 0, 1) * (1 - error) * step
    return level


def settle_record(path, errors, period=PERIOD, steps=None, offsets=(2e-3, -3e-3), drift=50.0,
                  delay_b=0.0, glitch=0.0, rst_falls=(0.25,), cycles=2.25):
    """Copies a and b (input above and below VCM) of every integrator, with switching glitches if asked."""
    t = np.arange(0.0, cycles * period + STEP / 2, STEP)
    rst = np.full_like(t, 1.8)
    for fall in rst_falls:
        rst = np.where((t >= fall * period) & (t < (fall + 1.5) * period), 0.0, rst)
    steps = steps or {1: [0.06, 0.05], 2: [0.045, 0.045], 3: [0.065, 0.055]}

    # integrators 1 and 3 integrate from 0.51 periods on, integrator 2 from 1.01
    first = {1: 0.51, 2: 1.01, 3: 0.51}
    waves = {}
    for copy, sign, offset, delay in (("a", 1, offsets[0], 0.0), ("b", -1, offsets[1], delay_b)):
        lines = {phase: early_line(t, period, phase, delay) for phase in (1, 2)}
        falls = [when for phase in (1, 2) for when, high in measure.edges(t, lines[phase], 0.9) if not high]
        spikes = np.zeros_like(t)
        for when in falls:
            spikes = np.where((t > when - 4e-9) & (t < when + 30e-9), glitch * sign, spikes)
        for k in (1, 2, 3):
            level = integrator_level(t - delay, period, first[k], [sign * step for step in steps[k]], errors[k])
            waves[f"v{k}{copy}"] = VCM + offset + drift * t + level + spikes
        waves[f"p1e{copy}"], waves[f"p2e{copy}"] = lines[1], lines[2]

    names = ["v1a", "v1b", "v2a", "v2b", "v3a", "v3b", "p1ea", "p2ea", "p1eb", "p2eb"]
    columns = [t] + [waves[name] for name in names] + [rst, np.full_like(t, 1.8)]
    rows = [" " + " ".join(model.SETTLE_COLUMNS)]
    rows += [" " + " ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")
    return path


SETTLED = {1: [0.0, 0.0], 2: [0.0, 0.0], 3: [0.0, 0.0]}
KNOWN = {1: [2e-3, 4e-2], 2: [-5e-4, 4e-2], 3: [1e-3, 4e-2]}


def test_settling_errors_are_read_from_the_first_step(tmp_path):
    fast = settle_record(tmp_path / "fast.dat", KNOWN)
    slow = settle_record(tmp_path / "slow.dat", SETTLED, period=10 * PERIOD)
    assert model.settle_errors(fast, slow) == pytest.approx([2e-3, -5e-4, 1e-3], abs=1e-6)


def test_switching_glitches_and_copies_switching_apart_are_not_read(tmp_path):
    fast = settle_record(tmp_path / "fast.dat", KNOWN, delay_b=-8e-9, glitch=20e-3)
    slow = settle_record(tmp_path / "slow.dat", SETTLED, period=10 * PERIOD, delay_b=-8e-9, glitch=20e-3)

    # the glitch stands where a sample 1 ns before the early line falls would land
    t, v1a, p2ea = measure.read_columns(fast, ["time", "v(v1a)", "v(p2ea)"])
    fall = measure.falling_edges(t, p2ea, 0.9)[1]
    held, glitched = measure.sample(t, v1a, [fall - 10e-9, fall - 1e-9])
    assert glitched - held == pytest.approx(20e-3, abs=1e-6)
    assert model.settle_errors(fast, slow) == pytest.approx([2e-3, -5e-4, 1e-3], abs=1e-6)


def test_drift_and_offsets_common_to_both_runs_drop_out(tmp_path):
    fast = settle_record(tmp_path / "fast.dat", KNOWN, offsets=(10e-3, 7e-3), drift=500.0)
    slow = settle_record(tmp_path / "slow.dat", SETTLED, period=10 * PERIOD, offsets=(10e-3, 7e-3), drift=500.0)
    assert model.settle_errors(fast, slow) == pytest.approx([2e-3, -5e-4, 1e-3], abs=1e-6)


def test_records_in_the_wrong_order_are_refused(tmp_path):
    fast = settle_record(tmp_path / "fast.dat", KNOWN)
    slow = settle_record(tmp_path / "slow.dat", SETTLED, period=10 * PERIOD)
    with pytest.raises(measure.MeasureError, match="not 5 times as long"):
        model.settle_errors(slow, fast)


def test_steps_too_small_to_read_are_refused(tmp_path):
    small = {k: [0.005, 0.004] for k in (1, 2, 3)}
    fast = settle_record(tmp_path / "fast.dat", KNOWN, steps=small)
    slow = settle_record(tmp_path / "slow.dat", SETTLED, period=10 * PERIOD, steps=small)
    with pytest.raises(measure.MeasureError, match="too small to read"):
        model.settle_errors(fast, slow)


def test_a_second_reset_a_short_record_and_a_missing_or_garbled_column_are_refused(tmp_path):
    slow = settle_record(tmp_path / "slow.dat", SETTLED, period=10 * PERIOD)
    with pytest.raises(measure.MeasureError, match="reset falls 2 times"):
        model.settle_errors(settle_record(tmp_path / "twice.dat", KNOWN, rst_falls=(0.25, 2.0), cycles=4), slow)
    with pytest.raises(measure.MeasureError, match="no held level"):
        model.settle_errors(settle_record(tmp_path / "short.dat", KNOWN, cycles=1.75), slow)

    path = settle_record(tmp_path / "renamed.dat", KNOWN)
    path.write_text(path.read_text().replace("v(p2eb)", "v(p2ex)"))
    with pytest.raises(measure.MeasureError, match="no column"):
        model.settle_errors(path, slow)
    path = settle_record(tmp_path / "garbled.dat", KNOWN)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        model.settle_errors(path, slow)
    with pytest.raises(measure.MeasureError, match="no such data file"):
        model.settle_errors(tmp_path / "missing.dat", slow)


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


# the model's gain against a tone bench's own transistor gain

CLOCK_TO_EDGE = 128e3 / 3.4e3


def synthesis_gain_db(ladder, freq, fclk):
    return float(synth.gain_db(ladder, freq * CLOCK_TO_EDGE / fclk, CLOCK_TO_EDGE))


def test_tone_gain_is_taken_at_the_clock_given(ideal_model):
    folder, binary, ladder = ideal_model
    for fclk in (128e3, 256e3):
        expected = synthesis_gain_db(ladder, 4.72e3, fclk)
        assert model.tone_gain_db(binary, folder, 0, 4.72e3, amp=0.4, fclk=fclk) == pytest.approx(expected, abs=0.01)
    assert synthesis_gain_db(ladder, 4.72e3, 128e3) - synthesis_gain_db(ladder, 4.72e3, 256e3) < -1


def gain_arguments(folder, transistor, range_name="narrow", clock="128e3", tone="4.72e3"):
    return ["gain", "--dir", str(folder), "--transistor", str(transistor), "--range", range_name,
            "--clock-hz", clock, "--tone-hz", tone, "--name", "model_edge_db"]


def test_gain_prints_the_model_less_the_transistors(ideal_model, monkeypatch, capsys, tmp_path):
    folder, binary, ladder = ideal_model
    monkeypatch.setattr(model, "model_from_blocks", lambda *args, **kwargs: (binary, {}))
    transistor = tmp_path / "gain.txt"
    transistor.write_text("gain_db = -3.5\nresid_db = 71.8\n")

    assert model.main(gain_arguments(folder, transistor)) == 0
    printed = float(capsys.readouterr().out.split("model_edge_db = ")[1])
    assert printed == pytest.approx(synthesis_gain_db(ladder, 4.72e3, 128e3) + 3.5, abs=0.01)
    assert printed > 0.2

    transistor.write_text("gain_db = -2.7\n")
    assert model.main(gain_arguments(folder, transistor, "wide", "512e3", "18.89e3")) == 0
    printed = float(capsys.readouterr().out.split("model_edge_db = ")[1])
    assert printed == pytest.approx(synthesis_gain_db(ladder, 18.89e3, 512e3) + 2.7, abs=0.01)
    assert printed < -0.1


@pytest.mark.parametrize("text", ["resid_db = 71.8\n", "gain_db = -3.1.2\n", ""])
def test_a_missing_or_garbled_transistor_gain_fails_before_the_block_runs(text, monkeypatch, tmp_path):
    def no_block_runs(*args, **kwargs):
        raise AssertionError("block runs started")

    monkeypatch.setattr(model, "model_from_blocks", no_block_runs)
    transistor = tmp_path / "gain.txt"
    transistor.write_text(text)
    assert model.main(gain_arguments(tmp_path, transistor)) == 1
    assert model.main(gain_arguments(tmp_path, tmp_path / "absent.txt")) == 1
    transistor.write_text("atten_narrow_db = 31.6\n")
    assert model.main(["agree", "--dir", str(tmp_path), "--transistor", str(transistor)]) == 1


def test_each_bench_compares_the_model_at_its_own_tone_clock_and_range():
    config = tomllib.loads((ROOT / "signoff/magpie_ladder.toml").read_text())
    compared = 0
    for bench in config["bench"]:
        steps = [step.split() for step in bench.get("post", "").split(" && ")]
        for step in steps:
            if step[:4] != ["python3", "-m", "magpie.model", "gain"]:
                continue
            options = dict(zip(step[4::2], step[5::2]))
            deck = (ROOT / bench["deck"]).read_text()
            line = next(line for line in deck.splitlines() if line.startswith(".param fclk="))
            params = dict(re.findall(r"(\w+)=\{?([-+0-9.eE]+)(?:\*clock\})?", line))
            assert float(options["--clock-hz"]) == float(params["fclk"])
            assert float(options["--tone-hz"]) == float(params["ftone"])
            assert "fclk={%s*clock}" % options["--clock-hz"] in line
            assert options["--clock"] == "${SIGNOFF_CLOCK:-1}"
            assert options["--range"] == model.RANGE_NAMES[int(params["range"])]
            assert float(options.get("--amp", 0.4)) == float(params["amp"])
            compared += 1
    assert compared == 4


# group delay

def synthesis_delay_s(ladder, freq, step, fedge=3.4e3):
    phases = [np.angle(synth.response(ladder, tone / fedge, CLOCK_TO_EDGE)) for tone in (freq - step, freq + step)]
    return -measure.wrapped(float(phases[1] - phases[0])) / (2 * math.pi * 2 * step)


def test_ideal_model_group_delay_follows_the_synthesis(ideal_model):
    folder, binary, ladder = ideal_model
    delays = model.group_delays(binary, folder, 0)
    assert [freq for freq, _ in delays] == pytest.approx([share * 3.4e3 for share in model.DELAY_TONES])
    for freq, delay in delays:
        expected = synthesis_delay_s(ladder, freq, model.DELAY_STEP * 3.4e3)
        assert delay == pytest.approx(expected, rel=2e-3)
    assert 70e-6 < delays[0][1] < max(delay for _, delay in delays) < 130e-6


def test_group_delay_of_a_pure_delay(tmp_path):
    """A stand-in for the model that writes the driver's input, delayed, at the end of every phase 2."""
    stand_in = tmp_path / "delayed_model"
    stand_in.write_text(f"""#!{sys.executable}
import math, sys
options = dict(zip(sys.argv[1::2], sys.argv[2::2]))
fclk, freq, amp, cycles = (float(options[key]) for key in ("--fclk", "--freq", "--amp", "--cycles"))
with open(options["--out"], "w") as out:
    out.write("time vout\\n")
    for cycle in range(int(cycles)):
        t = (cycle + 1) / fclk
        out.write(f"{{t:.12e}} {{0.9 + amp * math.sin(2 * math.pi * freq * (t - 57e-6)):.12e}}\\n")
""")
    stand_in.chmod(0o755)
    for range_q in (0, 1):
        delays = model.group_delays(stand_in, tmp_path, range_q)
        assert [delay for _, delay in delays] == pytest.approx([57e-6] * len(model.DELAY_TONES), rel=1e-6)
