import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from magpie import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FCLK = 128e3
TONE = 1e3


def write_record(path, columns):
    """A file laid out as ngspice 45 wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) + " " for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def uneven_grid(t_stop, step, seed=1, also=()):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.2, 1.0, int(2 * t_stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.concatenate((t[t < t_stop], [t_stop], also))
    return np.unique(t)


def post(*args):
    return subprocess.run([sys.executable, "-m", "magpie.post", *args], cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def tone_record(path, t, out, vin, **extra):
    return write_record(path, {"time": t, "v(vout)": out, "v(vin)": vin, **extra})


# reading

@pytest.fixture(scope="module")
def rc_record(tmp_path_factory):
    """The RC deck's record, written by ngspice itself so that the reader meets its real layout."""
    folder = tmp_path_factory.mktemp("rc")
    done = subprocess.run(["ngspice", "-b", str(CASES / "rc_tone.sp")], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder / "rc_tone.txt"


def test_reads_real_ngspice_record(rc_record):
    t, out, vdd = measure.read_columns(rc_record, ["time", "v(vout)", "v(vdd)"])
    assert t[0] == 0 and t[-1] == pytest.approx(1.2e-3)
    assert np.all(np.diff(t) > 0)
    assert np.ptp(np.diff(t)) > 1e-7
    assert out[0] == pytest.approx(0.9)
    assert np.all(vdd == 1.8)


def test_real_ngspice_record_figures(rc_record):
    done = post("tone", "--data", str(rc_record), "--clock-hz", "256000", "--tone-hz", "8000",
                "--skip-cycles", "64", "--sample-offset-s", "1e-6", "--end-s", "1.2e-3", "--power")
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    expected = 20 * math.log10(1 / math.sqrt(1 + (2 * math.pi * 8e3 * 10e3 * 1e-9) ** 2))
    assert result["gain_db"] == pytest.approx(expected, abs=0.01)
    assert result["power_uw"] == pytest.approx(1.8 * 1.8 / 10e3 * 1e6, rel=1e-6)


def test_aborted_ngspice_record_fails(tmp_path):
    done = subprocess.run(["ngspice", "-b", str(CASES / "rc_cut.sp")], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    record = tmp_path / "rc_cut.txt"
    t = measure.read_columns(record, ["time"])[0]
    assert t[-1] == pytest.approx(0.6e-3, abs=5e-6)

    done = post("tone", "--data", str(record), "--clock-hz", "256000", "--tone-hz", "8000",
                "--skip-cycles", "64", "--sample-offset-s", "1e-6", "--end-s", "1.2e-3", "--power")
    assert done.returncode == 1
    assert done.stdout == ""
    assert "stops short of the run's end at 0.0012 s" in done.stderr


def test_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such"):
        measure.read_columns(tmp_path / "absent.txt", ["time"])


def test_missing_column(tmp_path):
    path = write_record(tmp_path / "r.txt", {"time": [0, 1e-6, 2e-6], "v(vout)": [0, 1, 2]})
    with pytest.raises(measure.MeasureError, match="no column 'v\\(vin\\)'"):
        measure.read_columns(path, ["time", "v(vin)"])


@pytest.mark.parametrize("bad_line", [
    " 2.00000000e-06  abc 1.0",
    " 2.00000000e-06  1.0",
    " 2.00000000e-06  1.0 2.0 3.0",
    " 2.00000000e-06  nan 1.0",
    " 2.0000e-06  1.0e 1.0",
])
def test_garbled_line(tmp_path, bad_line):
    path = write_record(tmp_path / "r.txt", {"time": [0, 1e-6], "v(vout)": [0, 1], "v(vin)": [0, 1]})
    path.write_text(path.read_text() + bad_line + "\n" + " 3e-06 1.0 1.0\n")
    with pytest.raises(measure.MeasureError, match=":4:"):
        measure.read_columns(path, ["time", "v(vout)"])


def test_short_record(tmp_path):
    path = write_record(tmp_path / "r.txt", {"time": [0.0], "v(vout)": [1.0]})
    with pytest.raises(measure.MeasureError, match="1 data rows"):
        measure.read_columns(path, ["time", "v(vout)"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.read_columns(tmp_path / "empty.txt", ["time"])


@pytest.mark.parametrize("times", [[0, 2e-6, 1e-6], [0, 1e-6, 1e-6]])
def test_time_must_increase(tmp_path, times):
    path = write_record(tmp_path / "r.txt", {"time": times, "v(vout)": [0, 1, 2]})
    with pytest.raises(measure.MeasureError, match="does not increase"):
        measure.read_columns(path, ["time", "v(vout)"])


# sampling

def test_sample_interpolates_and_rejects_outside():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, 6.0])
    assert measure.sample(t, v, [0.5, 2.0, 3.0]) == pytest.approx([1.0, 4.0, 6.0])
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.sample(t, v, [0.5, 3.5])
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.sample(t, v, [-0.1])


def test_clock_instants():
    times = measure.clock_instants(FCLK, 3e-6, 10 / FCLK, 20 / FCLK)
    assert times == pytest.approx(np.arange(10, 20) / FCLK + 3e-6)
    exact = measure.clock_instants(1e3, 0.0, 0.0, 5e-3)
    assert len(exact) == 6 and exact[-1] == pytest.approx(5e-3)


# tone fits

def test_sine_fit_uneven_grid():
    t = uneven_grid(10e-3, 1e-6)
    v = 0.9 + 0.3 * np.cos(2 * np.pi * TONE * t + 0.4)
    instants = measure.clock_instants(FCLK, 3.5e-6, 0, t[-1])
    fit = measure.sine_fit(measure.sample(t, v, instants), FCLK, TONE)
    assert fit.amplitude == pytest.approx(0.3, rel=1e-4)
    assert fit.dc == pytest.approx(0.9, abs=1e-5)
    assert fit.phase == pytest.approx(0.4 + 2 * np.pi * TONE * 3.5e-6, abs=1e-4)
    assert fit.resid_rms < 1e-5


def test_sine_fit_rejects_tone_at_dc_or_nyquist():
    samples = np.cos(np.pi * np.arange(64))
    with pytest.raises(measure.MeasureError, match="fs/2"):
        measure.sine_fit(samples, FCLK, FCLK / 2)
    with pytest.raises(measure.MeasureError, match="DC"):
        measure.sine_fit(samples, FCLK, FCLK)


@pytest.mark.parametrize("out_amplitude, expected_db", [(0.1, -6.0206), (0.4, 6.0206)])
def test_gain_known_ratio(tmp_path, out_amplitude, expected_db):
    t = uneven_grid(12e-3, 1e-6)
    vin = 0.9 + 0.2 * np.cos(2 * np.pi * TONE * t)
    out = 0.9 + out_amplitude * np.cos(2 * np.pi * TONE * t - 0.7)
    path = tone_record(tmp_path / "r.txt", t, out, vin)
    common = ["tone", "--data", str(path), "--clock-hz", "128000", "--tone-hz", "1000",
              "--skip-cycles", "100", "--sample-offset-s", "7.5e-6", "--end-s", "12e-3"]
    done = post(*common)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gain_db"] == pytest.approx(expected_db, abs=2e-3)

    swapped = post(*common, "--out", "v(vin)", "--in", "v(vout)")
    assert figures(swapped.stdout)["gain_db"] == pytest.approx(-expected_db, abs=2e-3)

    atten = post(*common, "--atten", "atten_narrow_db")
    assert figures(atten.stdout) == pytest.approx({"atten_narrow_db": -expected_db, "resid_db": figures(done.stdout)["resid_db"]},
                                                  abs=2e-3)


def test_thd_known_harmonics():
    fs = FCLK
    n = np.arange(640)
    phase = 2 * np.pi * TONE / fs * n
    samples = 0.9 + 0.4 * np.cos(phase + 0.3) + 0.002 * np.cos(2 * phase + 1.0) + 0.004 * np.sin(3 * phase)
    assert measure.thd_pct(samples, fs, TONE) == pytest.approx(math.sqrt(1.0 ** 2 + 0.5 ** 2), rel=1e-6)
    assert measure.thd_pct(samples, fs, TONE, harmonics=2) == pytest.approx(0.5, rel=1e-6)


def test_thd_aliased_harmonic():
    fs = 10e3
    tone = 3e3
    n = np.arange(500)
    samples = np.cos(2 * np.pi * tone / fs * n) + 0.01 * np.cos(2 * np.pi * 2 * tone / fs * n)
    assert measure.thd_pct(samples, fs, tone, harmonics=2) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(measure.MeasureError, match="DC or fs/2"):
        measure.thd_pct(samples, fs, tone, harmonics=5)
    with pytest.raises(measure.MeasureError, match="onto each other"):
        measure.thd_pct(samples, 7e3, tone, harmonics=4)


def test_thd_cli(tmp_path):
    t = uneven_grid(6e-3, 0.5e-6)
    phase = 2 * np.pi * TONE * t
    out = 0.9 + 0.4 * np.cos(phase) + 0.004 * np.cos(3 * phase)
    path = tone_record(tmp_path / "r.txt", t, out, 0.9 + 0.4 * np.cos(phase))
    done = post("tone", "--data", str(path), "--clock-hz", "128000", "--tone-hz", "1000",
                "--skip-cycles", "10", "--end-s", "6e-3", "--thd")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["thd_pct"] == pytest.approx(1.0, rel=2e-3)


def test_residual_sees_spur(tmp_path):
    t = uneven_grid(6e-3, 0.25e-6)
    vin = 0.9 + 0.4 * np.cos(2 * np.pi * TONE * t)
    spur = 0.004 * np.cos(2 * np.pi * FCLK / 3 * t + 0.2)
    common = ["--clock-hz", "128000", "--tone-hz", "1000", "--skip-cycles", "10", "--sample-offset-s", "2e-6",
              "--end-s", "6e-3"]

    clean = post("tone", "--data", str(tone_record(tmp_path / "a.txt", t, vin, vin)), *common)
    assert figures(clean.stdout)["resid_db"] > 90

    dirty = post("tone", "--data", str(tone_record(tmp_path / "b.txt", t, vin + spur, vin)), *common,
                 "--resid-name", "resid_narrow_db")
    result = figures(dirty.stdout)
    assert result["resid_narrow_db"] == pytest.approx(20 * math.log10(0.4 / (0.004 / math.sqrt(2))), abs=0.05)
    assert result["gain_db"] == pytest.approx(0, abs=1e-3)


def narrow_tone_record(path, t_stop):
    t = uneven_grid(t_stop, 0.5e-6)
    vin = 0.9 + 0.4 * np.cos(2 * np.pi * TONE * t)
    return tone_record(path, t, 0.9 + 0.39 * np.cos(2 * np.pi * TONE * t - 0.3), vin,
                       **{"v(vdd)": np.full_like(t, 1.8), "i(vdd)": np.full_like(t, -9e-6)})


def narrow_tone(path, end_s):
    return post("tone", "--data", str(path), "--clock-hz", "128000", "--tone-hz", "1000", "--skip-cycles", "96",
                "--sample-offset-s", "3.85625e-6", "--end-s", end_s, "--thd", "--power")


def test_truncated_tone_record_fails(tmp_path):
    whole = narrow_tone(narrow_tone_record(tmp_path / "whole.txt", 1.75e-3), "1.75e-3")
    assert whole.returncode == 0, whole.stderr
    assert figures(whole.stdout)["gain_db"] == pytest.approx(20 * math.log10(0.39 / 0.4), abs=1e-3)

    cut = narrow_tone_record(tmp_path / "cut.txt", 1.2e-3)
    done = narrow_tone(cut, "1.75e-3")
    assert done.returncode == 1 and done.stdout == ""
    assert "stops short" in done.stderr


def test_tone_fit_needs_one_period(tmp_path):
    done = narrow_tone(narrow_tone_record(tmp_path / "cut.txt", 1.2e-3), "1.2e-3")
    assert done.returncode == 1
    assert "gain_db" not in done.stdout and "thd_pct" not in done.stdout
    assert "58 samples after the skip, one period of the 1000 Hz tone needs 128" in done.stderr

    short_by_one = narrow_tone(narrow_tone_record(tmp_path / "short.txt", 1.742e-3), "1.742e-3")
    assert short_by_one.returncode == 1
    assert "127 samples" in short_by_one.stderr


def test_record_past_the_end_fails(tmp_path):
    done = narrow_tone(narrow_tone_record(tmp_path / "long.txt", 1.75e-3), "1.5e-3")
    assert done.returncode == 1
    assert "runs past the run's end" in done.stderr


@pytest.mark.parametrize("command", ["settle", "offset"])
def test_truncated_step_record_fails(tmp_path, command):
    t = uneven_grid(100e-6, 0.2e-6)
    path = write_record(tmp_path / "s.txt", {"time": t, "v(vout)": np.full_like(t, 0.9), "v(vcm)": np.full_like(t, 0.9)})
    if command == "settle":
        args = ["--t0-s", "10e-6", "--target-from", "v(vcm)", "--step", "0", "--tol", "0.025"]
    else:
        args = ["--last-cycles", "32"]
    done = post(command, "--data", str(path), "--clock-hz", "512000", "--end-s", "200e-6", *args)
    assert done.returncode == 1 and done.stdout == ""
    assert "stops short" in done.stderr


# power

def test_power_whole_periods_only():
    period = 1 / FCLK
    t = uneven_grid(3.25 * period, period / 200, also=[3 * period])
    current = -(4 + 3 * np.cos(2 * np.pi * FCLK * t)) * 1e-6
    supply = np.full_like(t, 1.8)
    assert measure.power_uw(t, supply, current, FCLK, 0.0, t[-1]) == pytest.approx(1.8 * 4.0, rel=1e-4)
    assert measure.power_uw(t, supply, -current, FCLK, 0.0, t[-1]) == pytest.approx(-1.8 * 4.0, rel=1e-4)

    current = np.where(t > 3 * period, -500e-6, current)
    assert measure.power_uw(t, supply, current, FCLK, 0.0, t[-1]) == pytest.approx(1.8 * 4.0, rel=1e-4)


def test_power_constant_exact():
    t = uneven_grid(2.7e-3, 1e-6)
    value = measure.power_uw(t, np.full_like(t, 1.8), np.full_like(t, -5e-6), 1e3, 0.2e-3, t[-1])
    assert value == pytest.approx(9.0, rel=1e-9)
    with pytest.raises(measure.MeasureError, match="no whole clock period"):
        measure.power_uw(t, np.full_like(t, 1.8), np.full_like(t, -5e-6), 1e3, 2.0e-3, t[-1])
    with pytest.raises(measure.MeasureError, match="not inside"):
        measure.power_uw(t, np.full_like(t, 1.8), np.full_like(t, -5e-6), 1e3, 0.0, 3e-3)


def test_power_cli(tmp_path):
    period = 1 / FCLK
    t = uneven_grid(40.5 * period, period / 100, also=[10 * period, 40 * period])
    vin = 0.9 + 0.2 * np.cos(2 * np.pi * 16 * TONE * t)
    current = np.where(t < 10 * period, -300e-6, -5e-6)
    current = np.where(t > 40 * period, -300e-6, current)
    path = tone_record(tmp_path / "r.txt", t, vin, vin, **{"v(vdd)": np.full_like(t, 1.8), "i(vdd)": current})
    done = post("tone", "--data", str(path), "--clock-hz", "128000", "--tone-hz", "16000",
                "--skip-cycles", "10", "--end-s", str(float(t[-1])), "--power")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["power_uw"] == pytest.approx(9.0, rel=1e-6)


# settling

def test_settle_known_exponential():
    tau = 10e-6
    t0 = 5e-6
    t = np.linspace(0, 100e-6, 100001)
    rising = np.where(t < t0, 0.9, 1.1 - 0.2 * np.exp(-(t - t0) / tau))
    falling = 2.2 - rising
    expected = tau * math.log(0.2 / 0.025)
    assert measure.settle_time(t, rising, 1.1, 0.025, t0) == pytest.approx(expected, abs=2e-9)
    assert measure.settle_time(t, falling, 1.1, 0.025, t0) == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("first, second", [(0.3, 0.05), (0.05, 0.3)])
def test_settle_last_excursion_wins(first, second):
    t = np.arange(20) * 1e-6
    v = np.full(20, 1.0)
    v[4] += first
    v[11] -= second
    assert measure.settle_time(t, v, 1.0, 0.025, 2e-6) == pytest.approx(10e-6)


def test_settle_unsettled_record():
    t = np.arange(10) * 1e-6
    v = np.linspace(0, 0.9, 10)
    with pytest.raises(measure.MeasureError, match="unsettled"):
        measure.settle_time(t, v, 1.0, 0.025, 0.0)


def test_settle_cli(tmp_path):
    tau = 20e-6
    t0 = 40e-6
    t = uneven_grid(400e-6, 0.2e-6)
    vcm = 0.9 + 1e-3 * np.sin(2 * np.pi * t / 400e-6)
    out = np.where(t < t0, 0.9, 0.9 + 0.2 * (1 - np.exp(-(t - t0) / tau)))
    path = write_record(tmp_path / "s.txt", {"time": t, "v(vout)": out, "v(vcm)": vcm})
    offset = 3e-6
    done = post("settle", "--data", str(path), "--clock-hz", "128000", "--sample-offset-s", str(offset),
                "--t0-s", str(t0), "--target-from", "v(vcm)", "--step", "0.2", "--tol", "0.025", "--end-s", "400e-6")
    assert done.returncode == 0, done.stderr
    crossing = t0 + tau * math.log(0.2 / 0.025)
    first = math.ceil((crossing - offset) * FCLK) / FCLK + offset
    assert figures(done.stdout)["settle_us"] == pytest.approx(1e6 * (first - t0), abs=1e-3)


# command-line failures

@pytest.mark.parametrize("case", ["missing_file", "missing_column", "garbled", "short"])
def test_cli_failures(tmp_path, case):
    t = uneven_grid(2e-3, 1e-6)
    vin = 0.9 + 0.2 * np.cos(2 * np.pi * TONE * t)
    path = tone_record(tmp_path / "r.txt", t, vin, vin)
    args = ["tone", "--data", str(path), "--clock-hz", "128000", "--tone-hz", "1000", "--end-s", "2e-3"]
    if case == "missing_file":
        args[2] = str(tmp_path / "absent.txt")
    elif case == "missing_column":
        args += ["--out", "v(vout2)"]
    elif case == "garbled":
        lines = path.read_text().splitlines()
        lines[50] = lines[50][:20] + "x" + lines[50][21:]
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    done = post(*args)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.strip()


def test_cli_power_failure_keeps_other_figures(tmp_path):
    t = uneven_grid(2e-3, 1e-6)
    vin = 0.9 + 0.2 * np.cos(2 * np.pi * TONE * t)
    path = tone_record(tmp_path / "r.txt", t, vin, vin)
    done = post("tone", "--data", str(path), "--clock-hz", "128000", "--tone-hz", "1000", "--end-s", "2e-3", "--power")
    assert done.returncode == 1
    assert "power_uw" not in done.stdout
    assert "gain_db" in done.stdout
    assert "v(vdd)" in done.stderr


def test_cli_settle_unsettled(tmp_path):
    t = uneven_grid(100e-6, 0.5e-6)
    path = write_record(tmp_path / "s.txt", {"time": t, "v(vout)": 0.9 + 1e3 * t, "v(vcm)": np.full_like(t, 0.9)})
    done = post("settle", "--data", str(path), "--clock-hz", "128000", "--t0-s", "0",
                "--target-from", "v(vcm)", "--step", "0.2", "--tol", "0.025", "--end-s", "100e-6")
    assert done.returncode == 1
    assert done.stdout == ""
    assert "unsettled" in done.stderr


def test_cli_bad_argument_exits_one():
    done = post("tone", "--data", "x", "--clock-hz", "-5", "--tone-hz", "1000", "--end-s", "1e-3")
    assert done.returncode == 1
    assert done.stdout == ""


# offset

@pytest.mark.parametrize("level", [+7e-3, -7e-3])
def test_offset_cli_known_level(tmp_path, level):
    t = uneven_grid(300e-6, 0.1e-6)
    vcm = np.full_like(t, 0.9)
    out = 0.9 + level + 0.05 * np.exp(-t / 20e-6)
    path = write_record(tmp_path / "o.txt", {"time": t, "v(vout)": out, "v(vcm)": vcm})
    done = post("offset", "--data", str(path), "--clock-hz", "512000", "--sample-offset-s", "0.9e-6",
                "--last-cycles", "32", "--end-s", "300e-6")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["vos_abs_mv"] == pytest.approx(7.0, abs=0.01)


def test_offset_cli_short_record(tmp_path):
    t = uneven_grid(20e-6, 0.1e-6)
    path = write_record(tmp_path / "o.txt", {"time": t, "v(vout)": np.full_like(t, 0.91), "v(vcm)": np.full_like(t, 0.9)})
    done = post("offset", "--data", str(path), "--clock-hz", "512000", "--last-cycles", "32", "--end-s", "20e-6")
    assert done.returncode == 1
    assert done.stdout == ""


# excursion while EN starts the filter

def enable_record(path, t, out, en_rise=10e-6, rst_fall=40e-6, end=None):
    en = np.where(t >= en_rise, 1.8, 0.0)
    rst = np.where(t >= rst_fall, 0.0, 1.8)
    return write_record(path, {"time": t, "v(vout)": out, "v(vcm)": np.full_like(t, 0.9),
                               "v(en)": en, "v(xdut.rst)": rst})


def enable_post(path, end="60e-6"):
    return post("enable", "--data", str(path), "--end-s", end)


@pytest.mark.parametrize("sign", [+1, -1])
def test_enable_excursion_known_bump(tmp_path, sign):
    # 30 mV bump inside the window, a larger one before EN and after rst falls, both outside it
    t = uneven_grid(60e-6, 0.05e-6, also=(12e-6, 5e-6, 50e-6))
    out = 0.9 + sign * (0.03 * (t == 12e-6) + 0.2 * (t == 5e-6) + 0.3 * (t == 50e-6))
    done = enable_post(enable_record(tmp_path / "e.txt", t, out))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["enable_excursion_mv"] == pytest.approx(30.0, abs=1e-6)


def test_enable_excursion_worst_of_two_starts(tmp_path):
    t = uneven_grid(60e-6, 0.05e-6, also=(8e-6, 32e-6))
    en = np.where((t >= 5e-6) & (t < 25e-6) | (t >= 30e-6), 1.8, 0.0)
    rst = np.where((t >= 20e-6) & (t < 25e-6) | (t >= 50e-6), 0.0, 1.8)
    for first, second in ((0.01, 0.04), (0.04, 0.01)):
        out = 0.9 + first * (t == 8e-6) - second * (t == 32e-6)
        path = write_record(tmp_path / "e.txt", {"time": t, "v(vout)": out, "v(vcm)": np.full_like(t, 0.9),
                                                 "v(en)": en, "v(xdut.rst)": rst})
        done = enable_post(path)
        assert done.returncode == 0, done.stderr
        assert figures(done.stdout)["enable_excursion_mv"] == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("case", ["no_rise", "no_fall", "short"])
def test_enable_excursion_refused(tmp_path, case):
    t = uneven_grid(60e-6, 0.05e-6)
    out = np.full_like(t, 0.91)
    if case == "no_rise":
        path = enable_record(tmp_path / "e.txt", t, out, en_rise=70e-6)
    elif case == "no_fall":
        path = enable_record(tmp_path / "e.txt", t, out, rst_fall=70e-6)
    else:
        path = enable_record(tmp_path / "e.txt", t[t < 30e-6], out[t < 30e-6])
    done = enable_post(path)
    assert done.returncode == 1
    assert done.stdout == ""


# runs away from the nominal clock and duty

def test_operating_point_rescales_the_nominal_figures():
    from magpie import post as post_module
    args = post_module.parser().parse_args(
        ["tone", "--data", "x", "--clock-hz", "512e3", "--tone-hz", "18.89e3", "--sample-offset-s", "0.9265625e-6",
         "--end-s", "437.5e-6", "--clock", "1.2", "--duty", "0.45"])
    post_module.apply_operating_point(args)
    assert args.clock_hz == pytest.approx(614.4e3)
    assert args.tone_hz == pytest.approx(22.668e3)
    assert args.end_s == pytest.approx(437.5e-6 / 1.2)
    # 50 ns before CLK rises, which is 55% of the period after it falls
    assert args.sample_offset_s == pytest.approx(0.55 / 614.4e3 - 50e-9)


def test_operating_point_sampled_tone_keeps_its_gain(tmp_path):
    clock, duty = 0.8, 0.55
    t = uneven_grid(12e-3 / clock, 1e-6)
    vin = 0.9 + 0.2 * np.cos(2 * np.pi * TONE * clock * t)
    out = 0.9 + 0.1 * np.cos(2 * np.pi * TONE * clock * t - 0.7)
    path = tone_record(tmp_path / "r.txt", t, out, vin)
    done = post("tone", "--data", str(path), "--clock-hz", "128000", "--tone-hz", "1000", "--skip-cycles", "100",
                "--sample-offset-s", "3.85625e-6", "--end-s", "12e-3", "--clock", str(clock), "--duty", str(duty))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gain_db"] == pytest.approx(-6.0206, abs=2e-3)


@pytest.mark.parametrize("duty", ["0", "1", "1.5"])
def test_operating_point_rejects_a_duty_outside_the_period(duty):
    done = post("tone", "--data", "x", "--clock-hz", "128e3", "--tone-hz", "1e3", "--end-s", "1e-3", "--duty", duty)
    assert done.returncode != 0
    assert done.stdout == ""


# phase and group delay

@pytest.mark.parametrize("angle, expected", [(0.0, 0.0), (3.5, 3.5 - 2 * math.pi), (-3.5, 2 * math.pi - 3.5),
                                             (math.pi, math.pi), (-math.pi, math.pi), (10 * math.pi + 0.1, 0.1)])
def test_wrapped(angle, expected):
    assert measure.wrapped(angle) == pytest.approx(expected, abs=1e-12)


def delayed_samples(freq, delay, t0, count=600, fs=FCLK, gain=0.5, dc=0.9):
    """Samples at t0 + n / fs of a cosine delayed by the given time."""
    t = t0 + np.arange(count) / fs
    return dc + gain * np.cos(2 * np.pi * freq * (t - delay))


def test_tone_phase_is_referred_to_absolute_time():
    for t0 in (0.0, 37 / FCLK, 1234.5 / FCLK):
        samples = delayed_samples(1.7e3, 20e-6, t0)
        assert measure.tone_phase(samples, FCLK, 1.7e3, t0) == pytest.approx(-2 * np.pi * 1.7e3 * 20e-6, abs=1e-9)


@pytest.mark.parametrize("delay", [5e-6, 83e-6, 400e-6])
def test_group_delay_of_a_pure_delay(delay):
    low, high = 3.0e3, 3.1e3
    phases = [measure.tone_phase(delayed_samples(freq, delay, 11 / FCLK), FCLK, freq, 11 / FCLK)
              for freq in (low, high)]
    assert measure.group_delay_s(low, phases[0], high, phases[1]) == pytest.approx(delay, rel=1e-6)


def test_group_delay_of_a_first_order_lowpass():
    """RC lowpass: phase -atan(w RC), group delay RC / (1 + (w RC)^2)."""
    rc = 50e-6
    for freq in (200.0, 3.18e3, 10e3):
        step = 0.005 * freq
        phases = []
        for tone in (freq - step, freq + step):
            omega = 2 * np.pi * tone
            samples = delayed_samples(tone, math.atan(omega * rc) / omega, 0.0) * 1 / math.hypot(1, omega * rc)
            phases.append(measure.tone_phase(samples, FCLK, tone, 0.0))
        expected = rc / (1 + (2 * np.pi * freq * rc) ** 2)
        assert measure.group_delay_s(freq - step, phases[0], freq + step, phases[1]) == pytest.approx(expected, rel=1e-4)


def test_group_delay_refuses_tones_out_of_order():
    with pytest.raises(measure.MeasureError, match="rising order"):
        measure.group_delay_s(2e3, 0.1, 1e3, 0.2)


# charge per clock edge

def edge_currents(t, edges, charge, width, base):
    """A steady current plus a triangle of the given charge starting at each edge."""
    current = np.full_like(t, base)
    for edge, area in zip(edges, charge):
        current += 2 * area / width * np.clip(1 - np.abs(t - edge - width / 2) / (width / 2), 0, None)
    return current


def test_charge_per_edge_known_triangles():
    period = 1 / FCLK
    edges = np.arange(4, 40) * period / 2
    charge = 1e-13 * (1 + np.sin(np.arange(edges.size)))
    also = np.concatenate([edges + k * 5e-9 for k in range(5)] + [edges + period / 2])
    t = uneven_grid(20.5 * period, period / 100, also=also)
    current = edge_currents(t, edges, charge, 20e-9, 3e-9)

    measured = measure.charge_per_edge(t, current, edges, period / 2)
    assert measured == pytest.approx(charge + 3e-9 * period / 2, rel=1e-9, abs=1e-21)


def test_charge_per_edge_refuses_windows_outside_the_record():
    t = np.linspace(0, 10e-6, 101)
    current = np.ones_like(t)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.charge_per_edge(t, current, [9e-6], 2e-6)
    with pytest.raises(measure.MeasureError, match="no clock edges"):
        measure.charge_per_edge(t, current, [], 2e-6)
    assert measure.charge_per_edge(t, current, [1.05e-6], 2e-6) == pytest.approx([2e-6], rel=1e-12)


def charge_record(path, cycles=48, rst_until=4, vin_pc=0.2, vcm_pc=0.05, vcm_steady_a=-2e-9):
    """Clock edges a quarter period off the whole cycles, each a 1 ns ramp, with a triangle of charge after it."""
    period = 1 / FCLK
    clk = (np.arange(1, 2 * cycles - 1) + 0.5) * period / 2
    steps = np.concatenate([clk + k * 1e-9 for k in (-0.5, 0.5)] + [clk + k * 5e-9 for k in range(5)])
    t = uneven_grid(cycles * period, period / 64, also=steps)
    corners = np.concatenate(([0.0], np.ravel(np.column_stack((clk - 0.5e-9, clk + 0.5e-9)))))
    levels = np.concatenate(([0.0], np.ravel(np.column_stack((np.arange(clk.size) % 2, 1 - np.arange(clk.size) % 2)))))
    clock = 1.8 * np.interp(t, corners, levels)
    vin = edge_currents(t, clk, -1e-12 * vin_pc * (np.arange(clk.size) % 3 + 1) / 3, 20e-9, 0.0)
    pulses = 1e-12 * vcm_pc * np.where(np.arange(clk.size) % 2, 1.0, -1.0)
    vcm = edge_currents(t, clk, pulses, 20e-9, vcm_steady_a)
    rst = np.where(t < rst_until * period, 1.8, 0.0)
    path = write_record(path, {"time": t, "v(clk)": clock, "i(vsig)": vin, "i(vcm_source)": vcm, "v(xdut.rst)": rst})
    return path, float(t[-1]), clk, pulses


def test_charge_cli_known_edges(tmp_path):
    path, end, edges, pulses = charge_record(tmp_path / "charge.dat")
    done = post("charge", "--data", str(path), "--clock-hz", str(FCLK), "--end-s", repr(end), "--skip-cycles", "8")
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    half = 0.5 / FCLK

    # the record holds nine digits of time, which moves each 5 ns segment by up to 1 ps
    assert result["vin_charge_max_pc"] == pytest.approx(0.2, rel=1e-4)
    assert result["vin_charge_mean_pc"] == pytest.approx(0.2 * 2 / 3, rel=0.02)
    assert result["vcm_charge_max_pc"] == pytest.approx(0.05 + 2e-9 * half * 1e12, rel=1e-4)
    measured = (edges >= 8 / FCLK) & (edges + half <= end)
    expected = 2e-9 - pulses[measured].sum() / (np.count_nonzero(measured) * half)
    assert result["vcm_current_ua"] == pytest.approx(1e6 * expected, rel=1e-3)


def test_charge_cli_refuses_reset_in_the_stretch(tmp_path):
    path, end, _, _ = charge_record(tmp_path / "charge.dat", rst_until=12)
    done = post("charge", "--data", str(path), "--clock-hz", str(FCLK), "--end-s", repr(end), "--skip-cycles", "8")
    assert done.returncode == 1
    assert "rst is high" in done.stderr
    done = post("charge", "--data", str(path), "--clock-hz", str(FCLK), "--end-s", repr(end), "--skip-cycles", "30")
    assert done.returncode == 1
    assert "clock edges after the skip" in done.stderr


# supply rejection

@pytest.mark.parametrize("out_amplitude, expected_db", [(2e-4, 40.0), (2e-2, 0.0)])
def test_psrr_known_ratio(tmp_path, out_amplitude, expected_db):
    t = uneven_grid(224 / FCLK, 0.25 / FCLK)
    supply = 1.8 + 0.02 * np.sin(2 * np.pi * TONE * t)
    out = 0.9 + out_amplitude * np.sin(2 * np.pi * TONE * t - 1.1)
    path = write_record(tmp_path / "psrr.dat", {"time": t, "v(vout)": out, "v(vin)": np.full_like(t, 0.9),
                                                 "v(vdd)": supply})
    done = post("psrr", "--data", str(path), "--clock-hz", str(FCLK), "--tone-hz", str(TONE), "--skip-cycles", "96",
                "--end-s", repr(float(t[-1])))
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["psrr_db"] == pytest.approx(expected_db, abs=1e-3)
    assert result["psrr_out_uv"] == pytest.approx(1e6 * out_amplitude, rel=1e-4)
