"""In-band output noise of the ladder, estimated from .noise spectra of the frozen network and kT/C.

ngspice has no periodic noise analysis, so we count the noise where the ladder samples it. Every
clock, each integrator keeps the charge across its Ci at the end of its integrate phase and its
plate brings kT/C from the other phase. c12, c23 and the held VOUT also take the instantaneous
noise of the amplifier output they sample. These parts fold and are white in band. The amplifiers'
own noise below the band edge is slow against the clock, so it goes to VOUT through the ladder's
noise gain instead.
"""

import argparse
import json
import math
import os
import sys

import numpy as np

from magpie import measure, synth

BOLTZMANN = 1.380649e-23
FEMTO = 1e-15
BRANCHES = {1: ["cin", "ct1", "c21"], 2: ["c12", "c32"], 3: ["c23", "ct3"]}
INTEGRATING = {1: "ci1", 2: "ci2", 3: "ci3"}

# c12 and c23 sample an amplifier output, so their whole noise (kT/C included) comes from .noise
SAMPLING = {2: "c12", 3: "c23"}
KT_BRANCHES = {k: [name for name in names if name != SAMPLING.get(k)] for k, names in BRANCHES.items()}

# Every spectrum must span this sweep. Below 1 Hz the amplifiers' noise is counted as offset, and
# the switches' kT/C is not complete until well past 1 GHz.
LOW_HZ = 1.0
TOP_HZ = 10e9

SPECTRA = {
    "across": {k: f"noise_ci{k}.dat" for k in (1, 2, 3)},
    "amplifier": {k: f"noise_ota{k}.dat" for k in (1, 2, 3)},
    "sampling": {k: f"noise_{name}.dat" for k, name in SAMPLING.items()},
    "held": "noise_out.dat",
    "anti_alias": "noise_aa.dat",
}


def spectrum_variance(frequency, density):
    """Variance in V2 of a noise density in V/sqrt(Hz), over its frequency grid."""
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("noise frequencies do not increase")
    return float(np.trapezoid(density ** 2, frequency))


def resample(frequency, density, f_start, f_stop, points=4000):
    """The density on a log grid from f_start to f_stop, interpolated log-log."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("noise frequencies do not increase")
    if frequency[0] > LOW_HZ * (1 + 1e-9) or frequency[-1] < TOP_HZ * (1 - 1e-9):
        raise measure.MeasureError(
            f"spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, {LOW_HZ:g} to {TOP_HZ:g} Hz is needed")
    if not LOW_HZ <= f_start < f_stop <= frequency[-1]:
        raise measure.MeasureError(f"cannot integrate from {f_start:g} to {f_stop:g} Hz")
    if np.any(density <= 0):
        raise measure.MeasureError("noise density is not positive")
    grid = np.geomspace(f_start, f_stop, points)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return grid, values


def variance_above(frequency, density, f_low):
    """Variance of the spectrum from f_low to TOP_HZ, the part that folds in band."""
    grid, values = resample(frequency, density, f_low, TOP_HZ)
    return spectrum_variance(grid, values)


def inband_gain(ladder_ff, clock_to_edge, band_over_edge, points=2000):
    """For each integrator, (2/fs) times the integral to the band edge of |V3 per unit charge|^2.

    The unit charge is 1 fF x 1 V. Multiplied by a charge variance per clock (in (fF V)^2), this
    gives the in-band output variance of a white sampled source.
    """
    x = np.linspace(0.0, band_over_edge, points)
    gains = synth.charge_responses(ladder_ff, x, clock_to_edge)
    return [2.0 / clock_to_edge * float(np.trapezoid(g ** 2, x)) for g in gains]


def amplifier_gain(ladder_ff, x, clock_to_edge):
    """|V3| per volt of slow input noise of each amplifier, at f = x fedge.

    An amplifier's input noise e moves its summing node, so every capacitor there passes its charge
    to Ci: Ci e (1 - 1/z) plus the branches' e each clock. V1..V3 are node voltages and so
    already carry e themselves. At DC this is the sum of the branches over the ladder's DC charge
    gain.
    """
    theta = 2 * np.pi * np.asarray(x, dtype=float) / clock_to_edge
    charge = synth.charge_responses(ladder_ff, x, clock_to_edge)
    caps = ladder_ff.as_dict()
    gains = []
    for k in (1, 2, 3):
        branches = sum(caps[name] for name in BRANCHES[k])
        injected = np.abs(caps[INTEGRATING[k]] * (1 - np.exp(-1j * theta)) + branches)
        gains.append(charge[k - 1] * injected)
    return gains


def band_variance(frequency, density, f_edge, weight):
    """Integral from LOW_HZ to f_edge of weight(f) times the density squared."""
    grid, values = resample(frequency, density, LOW_HZ, f_edge)
    return float(np.trapezoid(weight(grid) * values ** 2, grid))


def kt_charge_variance(capacitors_ff, temp_c):
    """kT/C charge variance that each integrator's plate brings once a clock, in (fF V)^2."""
    kt = BOLTZMANN * (temp_c + 273.15)
    return {k: kt * sum(capacitors_ff[name] for name in names) / FEMTO for k, names in KT_BRANCHES.items()}


def estimate(capacitors_ff, spectra, temp_c, clock_hz, clock_to_edge, band_over_edge):
    """In-band output variance by source, in V2.

    spectra maps the keys of SPECTRA (with the same nesting) to (frequency, density) pairs.
    """
    ladder = synth.Ladder(**{name: capacitors_ff[name] for name in synth.BRANCHES})
    f_edge = clock_hz / clock_to_edge
    f_band = band_over_edge * f_edge
    nyquist = clock_hz / 2
    kt_charge = kt_charge_variance(capacitors_ff, temp_c)
    gains = inband_gain(ladder, clock_to_edge, band_over_edge)

    parts = {"kt_over_c": 0.0, "integrate": 0.0, "sampling": 0.0}
    for k in (1, 2, 3):
        parts["kt_over_c"] += kt_charge[k] * gains[k - 1]

        ci_ff = capacitors_ff[INTEGRATING[k]]
        parts["integrate"] += ci_ff ** 2 * variance_above(*spectra["across"][k], nyquist) * gains[k - 1]

        if k in SAMPLING:
            folded = variance_above(*spectra["sampling"][k], nyquist)
            parts["sampling"] += capacitors_ff[SAMPLING[k]] ** 2 * folded * gains[k - 1]

    # the held VOUT is read directly, so its folded noise is white at 2/fs per V2
    parts["held"] = variance_above(*spectra["held"], nyquist) * 2 * f_band / clock_hz

    parts["amplifier"] = 0.0
    for k in (1, 2, 3):
        def weight(f, k=k):
            return amplifier_gain(ladder, f / f_edge, clock_to_edge)[k - 1] ** 2
        parts["amplifier"] += band_variance(*spectra["amplifier"][k], f_band, weight)

    def signal_weight(f):
        return np.abs(synth.response(ladder, f / f_edge, clock_to_edge)) ** 2
    parts["anti_alias"] = band_variance(*spectra["anti_alias"], f_band, signal_weight)
    return parts


def uvrms(variance):
    return 1e6 * math.sqrt(variance)


def read_spectra(folder):
    def read(name):
        return measure.read_columns(os.path.join(folder, name), ["frequency", "onoise_spectrum"])

    spectra = {}
    for key, names in SPECTRA.items():
        spectra[key] = {index: read(name) for index, name in names.items()} if isinstance(names, dict) else read(names)
    return spectra


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", required=True, help="run folder with the noise_*.dat spectra")
    parser.add_argument("--ladder", required=True, help="ladder.json from magpie.synth")
    parser.add_argument("--clock-hz", type=float, required=True)
    parser.add_argument("--band-over-edge", type=float, default=1.0)
    args = parser.parse_args(argv)
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        with open(args.ladder) as handle:
            design = json.load(handle)
        capacitors = {name: design["capacitors"][name]["realised_ff"] for name in synth.BRANCHES}
        spectra = read_spectra(args.dir)
        parts = estimate(capacitors, spectra, temp_c, args.clock_hz, design["clock_to_edge"], args.band_over_edge)
    except (KeyError, ValueError, OSError, measure.MeasureError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, variance in parts.items():
        print(f"noise: {name} {uvrms(variance):.4g} uVrms", file=sys.stderr)
    print(f"vn_uvrms = {uvrms(sum(parts.values())):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
