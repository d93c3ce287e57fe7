Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and arithmetic against the
specification, with each finding worked through a concrete failing case. The first landing was
then reviewed from its netlists and the waveforms of its CI run, which added the next eight rows
of the table. The filter signed off with integrator 1 drawn was reviewed the same way, which added
the next eight rows, each a case that a customer meets first (a full-scale tone in the wide range,
EN raised, a 2 pF load on VOUT, a RANGE change under signal). A review of the plan's operating
envelope added the next three rows, the clock, duty and IREF that a customer sets away from the
nominal point, and a sampling load on VOUT added the last. Severity is high where a binding row
fails or CI cannot finish, and medium where a margin or a check is lost. No limit was eased to
close a finding.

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
       edge_wide rows, and the f3db rows (model, ten seeds at every corner)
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
       others were written. The logic runs in Icarus and the decks keep trtol = 14 with XSPICE
       devices present (see the failure notes).
     - the run time of each bench in the README, with the machine load it was taken under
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
     - agree_narrow and agree_wide at every corner, and ``test_anti_alias_pole_takes_its_share``
       in ``tests/test_model.py``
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
     - the ugf_narrow and ugf_wide rows of the pm bench, and the clkgen_width row
   * - The DC gains from the three OTA offsets to VOUT (about 2.5, 1.2 and 2.2) were left out,
       so 2 mV sigma per OTA gives 7 mV sigma at the output and one seed set in four exceeds
       20 mV.
     - medium
     - Each input pair is about four times minimum area (10 um2 a device).
     - the offset stretch row with ten seeds

   * - The kit-cell flops miscount inside the whole filter: VOUT leaves VCM 14.5 clock periods
       after EN at tt and ss_cold and 17.5 at ff_hot, against 18.5 from the RTL.
     - high
     - ctrl runs as its gate netlist in Icarus (d_cosim) between kit-cell buffers. Every
       whole-filter run saves clk, EN, RANGE, bias_en, rst and range_q, and ``magpie.sequence``
       replays the RTL on them.
     - the sequence rows of every whole-filter bench at every corner, and
       ``tests/test_sequence.py``
   * - range_q flips with RANGE low, so narrow-range runs at ff_hot draw the wide-range current
       for three cycles at a time inside the measured windows.
     - high
     - As above.
     - the sequence rows
   * - The noise estimate takes Ci times the output noise as the charge kept, drops everything
       below 1 kHz and leaves out the c12, c23 and held-VOUT samples (578 uVrms at tt).
     - medium
     - The charge across each Ci from .noise of v(vK, sumK), the amplifiers' noise below the
       band edge through the ladder's noise gains, and every sampling instant.
     - ``tests/test_noise.py`` (hand kT/C, DC noise gains, one-source figures), and the
       noise_narrow stretch row
   * - The wide-range loop gain never rolls off: 8 of 12 wide states never reach -180 degrees by
       100 MHz, so no gain margin is measured. The nulling device sits near 5/gm6.
     - high
     - The nulling device is sized for Rz near (1 + CL/Cc)/gm6 in both ranges, and the pm bench
       sweeps to 1 GHz.
     - the ota_gm, ugf_narrow and ugf_wide rows at every corner, and the ota_miller_bypass
       fault
   * - OTA offset sigma is about 8 mV, because the weak-inversion 4 um2 mirror load matches the
       pair's gm with less area.
     - medium
     - A longer, larger mirror load in stronger inversion.
     - the ota_offset_sigma row (ten seeds, sigma) and the offset stretch row
   * - With EN low the OTA outputs float (VOUT 1.68 V at tt, 0.57 V at ss_cold), the lvt reset
       switches have no overdrive there, and clkgen keeps running.
     - medium
     - Transmission-gate clamps hold every integrator output at VCM, and clkgen stops in
       phase 1, so that every plate sits at VCM through its phase-1 switch or the reset switch.
     - the shutdown_current, shutdown_hold and shutdown_parked rows, and clkgen_parked
   * - A RANGE change ties 72 um2 of wide-leg gates onto the 56 um2 reference gate, which drops
       from 0.654 to 0.373 V at ss_cold and kicks V1 to V3 by 30 to 42 mV.
     - medium
     - The wide legs are switched between their cascodes and bottom devices, with their gates on
       the reference in both ranges.
     - the range_ref_dip, range_kick and range_kick_left rows, and the mode bench's rows on
       recovery
   * - post.py fits whatever the record holds, and ngspice writes a partial record when a
       transient aborts.
     - medium
     - Every post script takes the deck's stop time and fails on a record that ends short of it,
       and a tone fit needs a whole tone period.
     - ``tests/test_measure.py`` with a record cut by ngspice itself (``tests/cases/rc_cut.sp``)
   * - The standard-threshold range switch in aa reaches 52 kOhm near mid-rail at ss_cold, so the
       wide-range pole moves with the signal: 0.33% THD at VOUT in tone_wide (0.036% at tt) and a
       fit residual of 52.8 dB. No row measured THD in the wide range.
     - medium
     - The switch is an lvt transmission gate (nfet 8/0.5, pfet 16/0.35), at most 0.91 kOhm over
       the swing at ss_cold.
     - the thd_wide row (0.1% at every corner) and resid_tone_wide
   * - The clamps opened on bias_en while the second stages had no current, so VOUT reached
       -0.49 V from VCM in edge_wide at ss_cold, and the nfet reset switches lost their overdrive.
     - medium
     - ctrl opens the clamps on the eighth counted edge, the reset switches are transmission gates,
       and VOUT has three 3 kOhm clamps in parallel. Opening on the first
       counted edge still let VOUT jump 115 mV, because the first stage had not settled under the
       clamp (see the failure notes).
     - the enable_narrow (startup) and enable_wide (edge_wide) rows, 20 mV at every corner
   * - With 2 pF on VOUT, pm_reset of integrator 3 falls to 43.4 degrees at ff_hot in the wide
       range, and ota_pm to 57.8 degrees at 3 pF.
     - medium
     - Integrator 3 has its own amplifier (ota_out), the ota cell with a narrower nulling device
       (Rz of 4.8 to 6.3/gm6 in place of 3.6 to 4.7). Every bench loads VOUT with 2 pF, and the
       datasheet gives 2 pF as the largest load.
     - ota_pm, pm_hold, pm_reset, ota_gm and the ugf rows, all at 2 pF
   * - The agreement rows compare attenuation at 4 fedge, which a 3% corner shift moves by only
       0.76 dB. A model with integrator 2 reading V1 a cycle late agrees within 0.064 dB, and one
       with C32's sign flipped reads 0.999 dB at ss_cold.
     - medium
     - The edge and tone benches make the model's block runs at their own corner and print the
       model's gain at their own tone minus the transistors'.
     - the model_edge_narrow, model_edge_wide, model_gain_narrow and model_gain_wide rows
       (0.1 dB at every corner) and a planted model fault that only they catch
   * - The settling fraction sampled 1 ns before the phase fell, where its two copies switch
       apart, and its amplifiers ran from ideal sinks. With the bias cut eightfold it read 3.4 to
       9.3% where the held step lost 0.7 to 3.6%.
     - medium
     - Each step is compared with the same step given a phase ten times longer, sampled 10 ns
       before the early phase falls, with the amplifiers biased from the bias block.
     - the fractions at every corner in doc/records.rst and ``tests/test_model.py``
   * - Mode changes were judged at tt only, on a design before the drawn slice, and VOUT reached
       468 mV from VCM after a RANGE change, past the 0.45 V swing.
     - medium
     - ctrl clears the integrators for the one cycle in which the bias and the clock change, so
       the ladder restarts from VCM, and the mode bench runs at every corner.
     - the mode rows and mode_excursion (450 mV) at every corner
   * - Antenna rules, density and mismatch are not checked on the slice, one figure is judged as
       printed, the run-time row is from a loaded machine, and the reset test never ran on the
       routed netlist.
     - low
     - The README and datasheet say what was not run. The flow runs the reset test on its routed
       netlist. Run times are from one CI run with the machine's load stated.
     - the flow_reset row, and the README
   * - A clamp of switch size (18.9 kOhm) holds its output against a second stage that is
       starting with up to 4 Ib (6.4 uA wide at 1.2 uA) only within 100 to 120 mV.
     - medium
     - Clamps of about 3 kOhm at VCM at ss_cold and 1.71 V (sw_hold), three of them on VOUT.
     - enable_narrow and enable_wide, and startup and edge_wide at 1.2 uA at three corners, recorded in the datasheet
   * - Nothing ran off the nominal clocks, 50% duty and 1 uA, and the datasheet gave no clock
       range, duty, IREF tolerance, VCM charge or input levels. With IREF at 0.8 uA the wide
       crossover of integrator 1 was 1699 kHz at ss_cold, against 1.85 MHz for the top clock.
     - medium
     - The envelope is in the datasheet's operating conditions. The ota's Miller capacitor is
       0.7 pF in place of 0.8 pF, which puts integrator 1's wide crossover at 0.8 uA and ss_cold
       at 1943 kHz (a 15% larger bias leg did the same but kicked the held outputs past 50 mV at
       a RANGE step). Short testbenches at the envelope's ends run in CI, and the whole filter
       runs at its corners in ``make envelope``.
     - ugf_narrow_top, ugf_wide_top and the four margin rows at 0.8 and 1.2 uA at every corner,
       and doc/envelope.rst
   * - At the lowest clocks the anti-alias pole gave 7.75 and 7.84 dB at fs - fedge (ff_hot),
       and at the top wide clock R fs Cin reached 0.0144 against the 0.011 of the passband
       budget.
     - medium
     - Four 58 kOhm segments into 24 pF, larger than the plan's 17 pF, because the ss crossing
       with low R and C and the ff crossing with high R and C break each end in turn.
     - alias_narrow_low, alias_wide_low, aa_load_narrow and aa_load_wide at every corner and
       crossing, and the gain rows at the top clock in doc/envelope.rst
   * - At 45% duty a phase is about 44% of the period, so the 47.5% width row fails by
       construction, and at 614 kHz a 1.8 MHz crossover settles only to 0.12%.
     - medium
     - The width row stays at 50% duty, and at 45 and 55% each phase must be at least the
       shorter half less 2.5 points. The crossover at 0.8 uA and ss_cold is at least 2.86 times
       the top narrow clock and 3.01 times the top wide clock.
     - clkgen_width_top, clkgen_width_duty, clkgen_gap_top and clkgen_lead_top at 614 kHz,
       ugf_narrow_top and ugf_wide_top, and f3db_narrow_top and f3db_wide_top (the model with its
       settling at the top clock, 45% duty and 0.8 uA)
   * - A 2 pF sampling load connected as CLK falls gives -1.32 dB and 2.81% THD, as phase 1 ends
       up to 21 ns later.
     - high
     - Switched loads must connect 21 ns or more after CLK falls (datasheet).
     - none, p1_end_ns is printed, not judged

Checked and found sound: the leapfrog signs and LDI phasing, the bottom-plate release order,
VCM recovery, input-pair headroom at ss_cold, switch leakage at ff_hot, clkgen gap and lead over
corners, the reset counter with a stopped clock, power, attenuation and kT/C noise.
