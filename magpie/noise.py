"""In-band output noise of the ladder, estimated from .noise spectra and the branches' kT/C.

ngspice has no periodic noise analysis, so each integrator's noise is taken in two parts. In its
integrate phase the noise at its output, from .noise of the frozen network, is left on Ci when the
phase ends. In the other phase each branch capacitor samples kT/C. Both are charges added to the
integrator once a clock, white because they are sampled, and carried to VOUT by the ladder's own
difference equations.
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


def spectrum_variance(frequency, density):
    """Variance in V2 of a noise density in V/sqrt(Hz), over its frequency grid."""
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("noise frequencies do not increase")
    return float(np.trapezoid(density ** 2, frequency))


def inband_gain(ladder_ff, clock_to_edge, band_over_edge, points=2000):
    """For each integrator, (2/fs) times the integral to the band edge of |V3 per unit charge|^2.

    The unit charge is 1 fF x 1 V. Multiplied by a charge variance per clock (in (fF V)^2), this
    gives the in-band output variance of a white sampled source.
    """
    x = np.linspace(0.0, band_over_edge, points)
    gains = synth.charge_responses(ladder_ff, x, clock_to_edge)
    return [2.0 / clock_to_edge * float(np.trapezoid(g ** 2, x)) for g in gains]


def estimate_uvrms(capacitors_ff, output_variance, temp_c, clock_to_edge, band_over_edge):
    """In-band output noise in uVrms.

    capacitors_ff maps branch names to fF; output_variance maps integrator 1..3 to the variance
    of its output in its integrate phase, in V2.
    """
    ladder = synth.Ladder(**{name: capacitors_ff[name] for name in synth.BRANCHES})
    kt = BOLTZMANN * (temp_c + 273.15)
    gains = inband_gain(ladder, clock_to_edge, band_over_edge)
    total = 0.0
    for k in (1, 2, 3):
        ci = capacitors_ff[INTEGRATING[k]] * FEMTO
        sampled = sum(capacitors_ff[name] * FEMTO for name in BRANCHES[k])
        charge_variance = ci ** 2 * output_variance[k] + kt * sampled
        total += charge_variance / FEMTO ** 2 * gains[k - 1]
    return 1e6 * math.sqrt(total)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", required=True, help="run folder with noise_i1.dat .. noise_i3.dat")
    parser.add_argument("--ladder", required=True, help="ladder.json from magpie.synth")
    parser.add_argument("--band-over-edge", type=float, default=1.0)
    args = parser.parse_args(argv)
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        with open(args.ladder) as handle:
            design = json.load(handle)
        capacitors = {name: design["capacitors"][name]["realised_ff"] for name in synth.BRANCHES}
        variance = {}
        for k in (1, 2, 3):
            frequency, density = measure.read_columns(os.path.join(args.dir, f"noise_i{k}.dat"),
                                                      ["frequency", "onoise_spectrum"])
            variance[k] = spectrum_variance(frequency, density)
        value = estimate_uvrms(capacitors, variance, temp_c, design["clock_to_edge"], args.band_over_edge)
    except (KeyError, ValueError, OSError, measure.MeasureError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"vn_uvrms = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
