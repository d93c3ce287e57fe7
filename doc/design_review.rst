Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and arithmetic against the
specification, with each finding worked through a concrete failing case. The table keeps the
result. Severity is high where a binding row fails or CI cannot finish, and medium where a margin
or a check is lost. No limit was eased to close a finding.

.. list-table::
   :header-rows: 1
   :widths: 30 8 35 27

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Rounding every capacitor to whole units (6, 7, 6 integrating units) puts the -3 dB point at
       4.58 to 4.60 kHz and 18.32 to 18.40 kHz, on or past the 3% window.
     - high
     - Each capacitor is whole units plus at most one fractional rectangle with the unit's
       perimeter-to-area ratio. The synthesis rejects a realised set more than 0.5% off
       1.389 fedge or 0.05 dB off the prototype at 0.3 fedge.
     - ``tests/test_synth.py`` (realised -3 dB point, gain at 0.3 fedge), the edge_narrow_tt and
       edge_wide rows, and the f3db rows once the model exists
   * - Scaling V1 and V2 down by 1.45 while keeping a 2x input branch gives +3.2 dB of passband
       gain; not scaling them drives V1 and V2 to 0.58 V peak near the edge.
     - high
     - Every branch is derived from the scaled set. The input branch becomes about 1.42 times the
       termination.
     - ``tests/test_synth.py`` (equal scaled node peaks), gain_narrow, gain_wide and the edge rows
   * - About 19 whole-filter transients, offset runs, model samples and faults come close to the
       CI budget if a whole-filter run takes 5 minutes, and that time was assumed.
     - high
     - Records are counted in clock cycles, and the first whole-filter run was timed before the
       others were written. Records and simulator options were then cut until a run took under
       3 minutes of an idle core. Under the eight parallel runs of CI they still take longer,
       which the README records.
     - the run time of each bench in the README, taken from the CI run
   * - In hold and reset only the integrating capacitor sits at the summing node, so the feedback
       factor rises to about 0.96 and the crossover by 1.2 to 1.6 times, with the reset switch's
       pole on top. The locked margin row covers the integrate phase only.
     - medium
     - The pm bench breaks each loop in the integrate, hold and reset states at both ranges.
     - the pm_hold and pm_reset rows, at least 45 degrees at every corner
   * - A least-squares fit at the known tone rejects a spur at fs/2 or fs/3, so an oscillating
       wide-range loop would pass every gain row.
     - medium
     - Each tone bench prints the rms residual of its fit in dB below 0.4 V peak.
     - the resid rows, and ``test_residual_sees_spur`` in ``tests/test_measure.py``
   * - A model of the ladder alone leaves out 0.3 to 0.5 dB of anti-alias pole and 0.1 dB of
       R fs Cin loading at 54.4 kHz, half of the 1 dB agreement.
     - medium
     - The model applies the pole and its loading at its input, with R and C taken from an AC run
       of the aa block at the run's corner.
     - agree_narrow and agree_wide, once the model exists
   * - A fixed 200 kHz pole gives only 1.4 dB at 124.6 kHz, the first alias of the narrow range.
     - medium
     - The resistor is switched with RANGE, four times higher in the narrow range, so both ranges
       see the same attenuation at fs - fedge.
     - the alias_narrow and alias_wide rows, at least 8 dB at every corner
   * - A 60 degree two-pole loop settles at about 0.87 times its crossover, and a 45% phase at
       512 kHz leaves 0.88 us, so a 1.2 MHz crossover leaves 0.4% error.
     - medium
     - Crossovers of at least 350 kHz narrow and 1.5 MHz wide, and phases of at least 47.5% of
       the period.
     - the ugf_khz figures of the pm bench, and the clkgen_width row
   * - The DC gains from the three OTA offsets to VOUT (about 2.5, 1.2 and 2.2) were left out,
       so 2 mV sigma per OTA gives 7 mV sigma at the output and one seed set in four exceeds
       20 mV.
     - medium
     - Each input pair is about four times minimum area (10 um2 a device).
     - the offset stretch row with ten seeds

Checked and found sound: the leapfrog signs and LDI phasing, the bottom-plate release order,
VCM recovery, input-pair headroom at ss_cold, switch leakage at ff_hot, clkgen gap and lead over
corners, the reset counter with a stopped clock, power, attenuation and kT/C noise.
