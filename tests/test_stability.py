import subprocess
import sys
import pathlib

import numpy as np
import pytest

from magpie import stability

ROOT = pathlib.Path(__file__).resolve().parents[1]


def two_pole_loop(frequency, gm0=1e-3, pole1=2e3, pole2=3e6):
    """A transconductor with two poles, loaded on both sides of the break.

    Node y (the gate side) has Rin || Cin, node x (the summing side) has Rx || Cx, and Rf runs
    from the output o to x. Returns the probe readings of both injections and the true loop gain.
    """
    s = 2j * np.pi * frequency
    gm = gm0 / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    r_out, r_feedback = 500e3, 100e3
    z_in = 1 / (1 / 2e6 + s * 50e-15)
    z_x = 1 / (1 / 1e6 + s * 1e-12)
    runs = []
    for vz, iz in ((1.0, 0.0), (0.0, 1.0)):
        v_x, v_y, v_o, i_z = [], [], [], []
        for k in range(len(frequency)):
            # unknowns: v_x, v_y, v_o, i(vz)
            a = np.array([
                [-1 / r_feedback, gm[k], 1 / r_out + 1 / r_feedback, 0],
                [1 / r_feedback + 1 / z_x[k], 0, -1 / r_feedback, -1],
                [0, 1 / z_in[k], 0, 1],
                [-1, 1, 0, 0],
            ], dtype=complex)
            b = np.array([0, iz, 0, vz], dtype=complex)
            solution = np.linalg.solve(a, b)
            v_x.append(solution[0]); v_y.append(solution[1]); v_o.append(solution[2]); i_z.append(solution[3])
        runs.append((np.array(v_x), np.array(v_y), np.array(i_z)))
    z_xin = 1 / (1 / z_x + 1 / z_in)
    z_o = 1 / (1 / r_out + 1 / (r_feedback + z_xin))
    true = gm * z_o * z_xin / (r_feedback + z_xin)
    return runs, true


def write_complex(path, frequency, columns):
    names = list(columns)
    header = " frequency       " + "".join(f"{name:<16}{name:<16}" for name in names)
    lines = [header]
    for k, f in enumerate(frequency):
        values = [f]
        for name in names:
            values += [columns[name][k].real, columns[name][k].imag]
        lines.append(" " + " ".join(f"{value: .8e}" for value in values))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


FREQUENCY = np.logspace(3, 8, 201)


def test_double_injection_recovers_true_loop_gain():
    (run_v, run_i), true = two_pole_loop(FREQUENCY)
    v_x, v_y, _ = run_v
    _, _, i_probe = run_i
    gain = stability.loop_gain(v_x, v_y, i_probe)
    assert np.allclose(gain, true, rtol=1e-9)
    # the voltage ratio alone is off where the gate side loads the summing node
    assert not np.allclose(-v_x / v_y, true, rtol=1e-2)


@pytest.mark.parametrize("pole2", [3e6, 0.6e6])
def test_margin_matches_fine_grid(pole2):
    fine = np.logspace(3, 8, 20001)
    _, true_fine = two_pole_loop(fine, pole2=pole2)
    k = np.nonzero(np.abs(true_fine) < 1)[0][0]
    reference = 180 + np.degrees(np.unwrap(np.angle(true_fine)))[k]
    _, true = two_pole_loop(FREQUENCY, pole2=pole2)
    crossover, phase_margin = stability.margin(FREQUENCY, true)
    assert phase_margin == pytest.approx(reference, abs=0.3)
    assert crossover == pytest.approx(fine[k], rel=0.01)


def test_lower_second_pole_gives_lower_margin():
    _, high = two_pole_loop(FREQUENCY, pole2=3e6)
    _, low = two_pole_loop(FREQUENCY, pole2=0.6e6)
    assert stability.margin(FREQUENCY, low)[1] < stability.margin(FREQUENCY, high)[1] - 10


def test_positive_feedback_is_refused():
    _, true = two_pole_loop(FREQUENCY)
    with pytest.raises(ValueError, match="negative feedback"):
        stability.margin(FREQUENCY, -true)


def test_no_crossover_is_refused():
    _, true = two_pole_loop(FREQUENCY)
    with pytest.raises(ValueError, match="never falls"):
        stability.margin(FREQUENCY[:40], true[:40])


WIDE = np.logspace(3, 9, 241)


def three_pole_loop(frequency, dc_gain, pole):
    """Three equal poles: the phase passes -180 degrees at sqrt(3) times the pole, where the
    gain has fallen by exactly 8."""
    return dc_gain / (1 + 1j * frequency / pole) ** 3


def pole_zero_loop(frequency, dc_gain=1000.0, pole1=1e3, pole2=1e6, zero=1e7):
    """Two poles and a left-half-plane zero: the phase never reaches -180 degrees."""
    s = 1j * frequency
    return dc_gain * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))


def test_gain_margin_three_equal_poles():
    # dc gain 2, so 20 log10(8 / 2)
    gain = three_pole_loop(WIDE, 2.0, 1e5)
    assert stability.gain_margin(WIDE, gain) == pytest.approx(12.0412, abs=0.05)


def test_crossover_three_equal_poles():
    # |1 + jx|^3 = 2 at x = sqrt(2^(2/3) - 1) = 0.76642, phase margin 180 - 3 atan(x)
    crossover, phase_margin = stability.margin(WIDE, three_pole_loop(WIDE, 2.0, 1e5))
    assert crossover / 1e3 == pytest.approx(76.642, rel=0.002)
    assert phase_margin == pytest.approx(67.59, abs=0.1)


def test_gain_margin_negative_when_crossing_above_unity():
    # dc gain 20: 2.5 left at -180 degrees
    gain = three_pole_loop(WIDE, 20.0, 1e5)
    assert stability.gain_margin(WIDE, gain) == pytest.approx(-7.9588, abs=0.05)


def test_gain_margin_without_crossing_is_the_gain_at_the_sweep_end():
    # 1000 * sqrt(1 + 100^2) / (sqrt(1 + 1e6^2) * sqrt(1 + 1000^2)) at 1 GHz
    gain = pole_zero_loop(WIDE)
    assert np.all(np.degrees(np.unwrap(np.angle(gain))) > -180)
    assert stability.gain_margin(WIDE, gain) == pytest.approx(79.9996, abs=0.01)


def test_gain_margin_on_a_shelf_is_refused():
    # the zero sits two decades under the second pole, so the gain is flat at the sweep end
    frequency = np.logspace(3, 7, 161)
    gain = pole_zero_loop(frequency, pole2=1e8, zero=1e5)
    with pytest.raises(ValueError, match="not rolling off"):
        stability.gain_margin(frequency, gain)


def test_gain_margin_matches_fine_grid():
    _, true = two_pole_loop(FREQUENCY)
    fine = np.logspace(3, 8, 20001)
    _, true_fine = two_pole_loop(fine)
    phase = np.degrees(np.unwrap(np.angle(true_fine)))
    k = np.nonzero(phase < -180)[0][0]
    reference = -20 * np.log10(np.abs(true_fine[k]))
    assert stability.gain_margin(FREQUENCY, true) == pytest.approx(reference, abs=0.1)


def bench_folder(folder, pole2=3e6):
    (run_v, run_i), _ = two_pole_loop(FREQUENCY, pole2=pole2)
    for state in (1, 2, 3, 4):
        for k in (1, 2, 3):
            write_complex(folder / f"pm_s{state}_i{k}_v.dat", FREQUENCY,
                          {f"v(sum{k})": run_v[0], f"v(inn{k})": run_v[1]})
            write_complex(folder / f"pm_s{state}_i{k}_c.dat", FREQUENCY, {f"i(vz{k})": run_i[2]})


def run_cli(folder):
    return subprocess.run([sys.executable, "-m", "magpie.stability", "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_every_case(tmp_path):
    bench_folder(tmp_path)
    done = run_cli(tmp_path)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names.count("pm_deg") == 3
    assert names.count("ugf_khz") == 3
    assert names.count("pm_hold_deg") == 3
    assert names.count("pm_reset_deg") == 6
    assert names.count("gm_db") == 12


def test_cli_missing_file_fails(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "pm_s2_i3_c.dat").unlink()
    done = run_cli(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""


def test_cli_garbled_file_fails(tmp_path):
    bench_folder(tmp_path)
    path = tmp_path / "pm_s1_i1_v.dat"
    path.write_text(path.read_text().replace("e+03", "e+0x", 1))
    done = run_cli(tmp_path)
    assert done.returncode == 1
    assert "not a row of numbers" in done.stderr
