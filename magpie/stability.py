"""Phase and gain margins and crossover by Middlebrook's double injection, from the pm bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

INTEGRATE = [(1, 1), (1, 3), (2, 2)]
HOLD = [(1, 2), (2, 1), (2, 3)]
RESET = [(3, 1), (3, 2), (3, 3), (4, 1), (4, 2), (4, 3)]


def read_complex(path, names):
    """Frequency and the named complex vectors of an ngspice wrdata file (real, imaginary pairs)."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header != expected:
        raise ValueError(f"{path}: header {header} is not {expected}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(expected):
            raise ValueError(f"{path}:{number}: {len(row)} columns, expected {len(expected)}")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    data = np.array(rows)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency does not increase")
    vectors = [data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i in range(len(names))]
    return frequency, vectors


def loop_gain(v_return, v_drive, i_probe):
    """True loop gain from the voltage run (return and driven sides of the probe) and the current run.

    The probe source runs from the amplifier's gate (driven side) to the summing node (return
    side), and the test current is pushed into the summing node.
    """
    tv = -v_return / v_drive
    i_drive = -i_probe
    ti = (1 - i_drive) / i_drive
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, gain):
    """Crossover frequency and phase margin in degrees of a loop gain, positive at low frequency."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below one at the lowest frequency")
    if np.real(gain[0]) <= 0:
        raise ValueError("loop gain is not negative feedback at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls below one")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    share = y0 / (y0 - y1)
    crossover = np.exp(x0 + share * (x1 - x0))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return crossover, 180.0 + phase_at


def gain_margin(frequency, gain):
    """Gain margin in dB: the loop gain below one where the phase passes -180 degrees.

    Every crossing of -180 degrees (or -540, ...) in the sweep counts and the worst one is
    returned, so a crossing with the gain still above one gives a negative margin.
    """
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    turns = np.floor((phase + 180.0) / 360.0)
    crossings = np.nonzero(np.diff(turns) != 0)[0]
    if crossings.size:
        worst = -np.inf
        for k in crossings:
            target = 360.0 * max(turns[k], turns[k + 1]) - 180.0
            share = (phase[k] - target) / (phase[k] - phase[k + 1])
            worst = max(worst, magnitude_db[k] + share * (magnitude_db[k + 1] - magnitude_db[k]))
        return -worst
    # With no crossing in the sweep, the gain at its end bounds the gain at any later crossing,
    # but only while the loop is clearly rolling off, so at least 10 dB over the last decade.
    decade = np.nonzero(frequency <= frequency[-1] / 10)[0]
    if decade.size == 0:
        raise ValueError("the sweep is shorter than a decade, so no gain margin can be bounded")
    if magnitude_db[decade[-1]] - magnitude_db[-1] < 10:
        raise ValueError("the phase never reaches -180 degrees and the gain is not rolling off "
                         "at the end of the sweep, so the gain margin is not measured")
    return -magnitude_db[-1]


def case_gain(folder, state, integrator):
    """Frequency and true loop gain of one state and integrator."""
    stem = Path(folder) / f"pm_s{state}_i{integrator}"
    frequency, (v_return, v_drive) = read_complex(f"{stem}_v.dat",
                                                  [f"v(sum{integrator})", f"v(inn{integrator})"])
    frequency_c, (i_probe,) = read_complex(f"{stem}_c.dat", [f"i(vz{integrator})"])
    if not np.array_equal(frequency, frequency_c):
        raise ValueError(f"{stem}: the two runs have different frequencies")
    return frequency, loop_gain(v_return, v_drive, i_probe)


def case_margin(folder, state, integrator):
    """Crossover, phase margin and gain margin of one state and integrator."""
    frequency, gain = case_gain(folder, state, integrator)
    crossover, phase_margin = margin(frequency, gain)
    return crossover, phase_margin, gain_margin(frequency, gain)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True, help="the run folder with the pm_s*_i*_{v,c}.dat files")
    args = parser.parse_args(argv)
    try:
        lines = []
        for state, integrator in INTEGRATE:
            crossover, phase_margin, gain_margin_db = case_margin(args.dir, state, integrator)
            lines.append(f"pm_deg = {phase_margin:.4g}")
            lines.append(f"ugf_khz = {crossover / 1e3:.4g}")
            lines.append(f"gm_db = {gain_margin_db:.4g}")
        for state, integrator in HOLD:
            _, phase_margin, gain_margin_db = case_margin(args.dir, state, integrator)
            lines.append(f"pm_hold_deg = {phase_margin:.4g}")
            lines.append(f"gm_db = {gain_margin_db:.4g}")
        for state, integrator in RESET:
            _, phase_margin, gain_margin_db = case_margin(args.dir, state, integrator)
            lines.append(f"pm_reset_deg = {phase_margin:.4g}")
            lines.append(f"gm_db = {gain_margin_db:.4g}")
    except (OSError, ValueError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
