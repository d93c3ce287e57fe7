"""Figures from ngspice wrdata records: clocked sampling, tone fits, phase, THD, power, charge and settling."""

import collections
import math
import pathlib

import numpy as np


class MeasureError(ValueError):
    pass


SineFit = collections.namedtuple("SineFit", "amplitude phase dc resid_rms")


# records

def read_columns(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) as float arrays, in the order asked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    with path.open() as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path}: empty file or no header line")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in row):
                raise MeasureError(f"{path}:{number}: non-finite value in {line.strip()!r}")
            rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    data = np.array(rows)

    lowered = [name.lower() for name in header]
    if lowered[0] == "time" and np.any(np.diff(data[:, 0]) <= 0):
        bad = int(np.nonzero(np.diff(data[:, 0]) <= 0)[0][0]) + 3
        raise MeasureError(f"{path}:{bad}: time does not increase")

    columns = []
    for name in names:
        if name in header:
            index = header.index(name)
        elif name.lower() in lowered:
            index = lowered.index(name.lower())
        else:
            raise MeasureError(f"{path}: no column {name!r} (columns are {' '.join(header)})")
        columns.append(data[:, index].copy())
    return columns


def check_end(t, end_s, tolerance=1e-6):
    """A transient that aborts still leaves a record, so its last time must be the deck's stop time."""
    last = float(t[-1])
    if abs(last - end_s) > tolerance * end_s:
        shortfall = "stops short of" if last < end_s else "runs past"
        raise MeasureError(f"record ends at {last:g} s and {shortfall} the run's end at {end_s:g} s")


def edges(t, v, threshold):
    """Times and new levels of every crossing of the threshold, from linear interpolation."""
    level = v > threshold
    index = np.nonzero(level[1:] != level[:-1])[0]
    times = t[index] + (threshold - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return list(zip(times, level[index + 1].astype(int)))


def falling_edges(t, v, threshold):
    """Times at which v falls through threshold."""
    return np.array([when for when, new in edges(t, v, threshold) if not new])


def enable_excursion(t, out, reference, en, rst):
    """Largest distance of out from reference between each rise of EN and the next fall of rst."""
    t = np.asarray(t, dtype=float)
    threshold = 0.5 * float(np.max(en))
    rises = [when for when, new in edges(t, en, threshold) if new]
    if not rises:
        raise MeasureError("EN never rises in the record")
    falls = falling_edges(t, rst, threshold)
    distance = np.abs(np.asarray(out, dtype=float) - np.asarray(reference, dtype=float))
    worst = 0.0
    for start in rises:
        later = falls[falls > start]
        if not later.size:
            raise MeasureError(f"rst does not fall after EN rises at {start:g} s")
        inside = (t >= start) & (t <= later[0])
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than two points between EN rising at {start:g} s and rst falling")
        worst = max(worst, float(distance[inside].max()))
    return worst


def sample(t, v, times):
    t = np.asarray(t, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError(
            f"sampling instants {times.min():g} to {times.max():g} s fall outside the record {t[0]:g} to {t[-1]:g} s")
    return np.interp(times, t, np.asarray(v, dtype=float))


def clock_instants(fclk, offset_s, t_start, t_stop):
    """k / fclk + offset for every whole k that lands inside [t_start, t_stop]."""
    if not fclk > 0:
        raise MeasureError(f"clock frequency must be positive, got {fclk}")
    slack = 1e-9
    first = math.ceil((t_start - offset_s) * fclk - slack)
    last = math.floor((t_stop - offset_s) * fclk + slack)
    times = np.arange(first, last + 1) / fclk + offset_s
    return np.clip(times, t_start, t_stop)


# tone fits

def folded(frequency, fs):
    """Frequency after sampling at fs, folded into 0..fs/2."""
    f = math.fmod(frequency, fs)
    if f < 0:
        f += fs
    return min(f, fs - f)


def tone_basis(count, fs, frequencies):
    n = np.arange(count)
    columns = [np.ones(count)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency / fs * n
        columns += [np.cos(phase), np.sin(phase)]
    return np.column_stack(columns)


def check_tones(fs, frequencies, count):
    tolerance = fs / max(count, 1) / 4
    aliases = [folded(f, fs) for f in frequencies]
    for index, alias in enumerate(aliases):
        if alias < tolerance or abs(alias - fs / 2) < tolerance:
            raise MeasureError(
                f"tone at {frequencies[index]:g} Hz aliases to {alias:g} Hz, at DC or fs/2, and cannot be fitted")
        for other in range(index):
            if abs(alias - aliases[other]) < tolerance:
                raise MeasureError(
                    f"tones at {frequencies[other]:g} and {frequencies[index]:g} Hz alias onto each other")


def check_whole_period(count, fs, f0):
    """Fits need the samples to span at least one whole period of the tone."""
    needed = math.ceil(fs / f0 - 1e-9)
    if count < needed:
        raise MeasureError(f"{count} samples after the skip, one period of the {f0:g} Hz tone needs {needed}")


def sine_fit(samples, fs, f0):
    """Least squares for DC + cos + sin at f0, samples at n / fs; x = dc + A cos(2 pi f0 n / fs + phase)."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 4:
        raise MeasureError(f"{samples.size} samples, at least 4 are needed for a tone fit")
    check_tones(fs, [f0], samples.size)
    basis = tone_basis(samples.size, fs, [f0])
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    residual = samples - basis @ coefficients
    dc, a, b = coefficients
    return SineFit(float(math.hypot(a, b)), float(math.atan2(-b, a)), float(dc),
                   float(math.sqrt(np.mean(residual ** 2))))


def wrapped(angle):
    """Angle in radians folded into (-pi, pi]."""
    turn = math.fmod(angle + math.pi, 2 * math.pi)
    if turn <= 0:
        turn += 2 * math.pi
    return turn - math.pi


def tone_phase(samples, fs, f0, t0):
    """Phase of the tone in samples taken at t0 + n / fs, as x = dc + A cos(2 pi f0 t + phase)."""
    fit = sine_fit(samples, fs, f0)
    return wrapped(fit.phase - 2 * math.pi * f0 * t0)


def group_delay_s(f_low, phase_low, f_high, phase_high):
    """Delay from the phase difference of two nearby tones, -d(phase)/d(omega).

    The tones must be close enough that the phase moves by less than half a turn between them."""
    if not f_high > f_low:
        raise MeasureError(f"tones at {f_low:g} and {f_high:g} Hz are not in rising order")
    return -wrapped(phase_high - phase_low) / (2 * math.pi * (f_high - f_low))


def thd_pct(samples, fs, f0, harmonics=5):
    """THD from one joint fit of the tone and harmonics 2..harmonics, each at its aliased frequency."""
    samples = np.asarray(samples, dtype=float)
    if harmonics < 2:
        raise MeasureError(f"harmonics must be at least 2, got {harmonics}")
    frequencies = [k * f0 for k in range(1, harmonics + 1)]
    if samples.size < 2 * len(frequencies) + 2:
        raise MeasureError(f"{samples.size} samples are too few for a fit of {harmonics} harmonics")
    check_tones(fs, frequencies, samples.size)
    basis = tone_basis(samples.size, fs, frequencies)
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    amplitudes = np.hypot(coefficients[1::2], coefficients[2::2])
    if amplitudes[0] == 0:
        raise MeasureError("no fundamental in the record")
    return float(100 * math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


# supply power

def window(t, v, t_start, t_stop):
    """Samples of v on [t_start, t_stop], with the ends interpolated."""
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    return times, np.interp(times, t, v)


def power_uw(t, v_supply, i_supply, fclk, t_start, t_stop):
    """Mean of v * (-i) over the whole clock periods from t_start, in uW."""
    t = np.asarray(t, dtype=float)
    if t_start < t[0] or t_stop > t[-1] or not t_stop > t_start:
        raise MeasureError(f"power window {t_start:g} to {t_stop:g} s is not inside the record {t[0]:g} to {t[-1]:g} s")
    periods = math.floor((t_stop - t_start) * fclk + 1e-9)
    if periods < 1:
        raise MeasureError(f"power window {t_start:g} to {t_stop:g} s holds no whole clock period")
    t_end = min(t_start + periods / fclk, t_stop)
    power = np.asarray(v_supply, dtype=float) * -np.asarray(i_supply, dtype=float)
    times, values = window(t, power, t_start, t_end)
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(1e6 * energy / (t_end - t_start))


def time_mean(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


# charge per clock edge

def running_integral(t, values):
    """Integral of the piecewise-linear values from t[0] to each point of t."""
    return np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(t))))


def charge_per_edge(t, current, starts, span_s):
    """Integral of current from each start over span_s, exact for the record's piecewise-linear current."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    if starts.size == 0:
        raise MeasureError("no clock edges to integrate from")
    if not span_s > 0:
        raise MeasureError(f"integration span must be positive, got {span_s:g} s")
    if starts.min() < t[0] or starts.max() + span_s > t[-1] + 1e-12 * abs(t[-1]):
        raise MeasureError(f"edges {starts.min():g} to {starts.max():g} s plus {span_s:g} s "
                           f"fall outside the record {t[0]:g} to {t[-1]:g} s")
    total = running_integral(t, current)

    def integral_to(when):
        when = np.minimum(when, t[-1])
        index = np.clip(np.searchsorted(t, when, side="right") - 1, 0, t.size - 2)
        return total[index] + 0.5 * (current[index] + np.interp(when, t, current)) * (when - t[index])

    return integral_to(starts + span_s) - integral_to(starts)


# settling

def settle_time(times, values, target, tol, t0):
    """Time from t0 to the first sample from which every later sample stays within tol of target."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    after = times >= t0
    times, values = times[after], values[after]
    if times.size == 0:
        raise MeasureError(f"no samples after t0 = {t0:g} s")
    outside = np.nonzero(np.abs(values - target) > tol)[0]
    if outside.size == 0:
        return float(times[0] - t0)
    last = int(outside[-1])
    if last == times.size - 1:
        raise MeasureError(
            f"record ends unsettled at {times[-1]:g} s: {values[-1]:g} against {target:g} +- {tol:g}")
    return float(times[last + 1] - t0)
