import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDD = 1.8
STEP = 10e-9
END = 60e-6
DELAY = 3e-9

# 1 MHz clock, rising at 0.5 us + k us; EN at 10.2 us, RANGE high from 40.2 to 50.2 us.
# By hand: bias_en rises at the 11.5 us edge, hold falls 8 edges after it at 19.5 us, rst falls
# 16 edges after it at 27.5 us, range_q follows RANGE at 41.5 and 51.5 us, and rst is high for the cycle
# after each range_q change.
BIAS_RISE = 11.5e-6
HOLD_FALL = 19.5e-6
RST_FALL = 27.5e-6
RANGE_Q = [(41.5e-6, 1), (51.5e-6, 0)]


def steps(t, start, changes):
    level = np.full(t.shape, float(start))
    for when, new in changes:
        level[t >= when] = float(new)
    return VDD * level


def clears(range_q):
    return [change for when, _ in range_q for change in ((when, 1), (when + 1e-6, 0))]


def record(path, rst_fall=RST_FALL, range_q=RANGE_Q, end=END, en_start=0, hold_fall=HOLD_FALL, rst_clears=None):
    if rst_clears is None:
        rst_clears = clears(RANGE_Q)
    t = np.arange(0.0, end + STEP / 2, STEP)
    clock = VDD * (((t - 0.5e-6) % 1e-6 < 0.5e-6) & (t >= 0.5e-6))
    columns = {
        "time": t,
        "v(clk)": clock,
        "v(en)": steps(t, en_start, [(10.2e-6, 1)]),
        "v(range)": steps(t, 0, [(40.2e-6, 1), (50.2e-6, 0)]),
        "v(xdut.bias_en)": steps(t, 0, [(BIAS_RISE + DELAY, 1)]),
        "v(xdut.hold)": steps(t, 1, [(hold_fall + DELAY, 0)]),
        "v(xdut.rst)": steps(t, 1, [(when + DELAY, new) for when, new in [(rst_fall, 0)] + rst_clears]),
        "v(xdut.range_q)": steps(t, 0, [(when + DELAY, new) for when, new in range_q]),
    }
    names = list(columns)
    lines = [" " + "".join(f"{name:<20}" for name in names)]
    data = np.column_stack([columns[name] for name in names])
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, end=END):
    result = subprocess.run([sys.executable, "-m", "magpie.sequence", "--data", str(path), "--end-s", str(end)],
                            cwd=ROOT, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: int(value) for name, value in figures.items()}, result.stderr


def test_right_sequence(tmp_path):
    code, figures, _ = run(record(tmp_path / "logic.dat"))
    assert code == 0
    assert figures == {"sequence_errors": 0, "reset_edges": 16}


def test_reset_one_edge_early(tmp_path):
    code, figures, stderr = run(record(tmp_path / "logic.dat", rst_fall=RST_FALL - 1e-6))
    assert code == 0
    assert figures["reset_edges"] == 15
    assert figures["sequence_errors"] == 2
    assert "rst" in stderr


def test_range_flip_while_range_low(tmp_path):
    flip = [(30.5e-6, 1), (33.5e-6, 0)] + RANGE_Q
    code, figures, stderr = run(record(tmp_path / "logic.dat", range_q=flip))
    assert code == 0
    assert figures["sequence_errors"] == 2
    assert "range_q" in stderr


def test_range_two_edges_late(tmp_path):
    late = [(when + 1e-6, new) for when, new in RANGE_Q]
    code, figures, _ = run(record(tmp_path / "logic.dat", range_q=late))
    assert figures["sequence_errors"] == 4


def test_no_clear_at_range_change(tmp_path):
    code, figures, stderr = run(record(tmp_path / "logic.dat", rst_clears=clears(RANGE_Q[:1])))
    assert code == 0
    assert figures["sequence_errors"] == 2
    assert "rst" in stderr


def test_hold_released_on_the_first_counted_edge(tmp_path):
    code, figures, stderr = run(record(tmp_path / "logic.dat", hold_fall=BIAS_RISE + 1e-6))
    assert code == 0
    assert figures["sequence_errors"] == 2
    assert "hold" in stderr


def test_truncated_record_fails(tmp_path):
    code, figures, stderr = run(record(tmp_path / "logic.dat", end=45e-6))
    assert code == 1
    assert figures == {}
    assert "stops short" in stderr


def test_enable_high_at_start_fails(tmp_path):
    code, figures, _ = run(record(tmp_path / "logic.dat", en_start=1))
    assert code == 1
    assert figures == {}
