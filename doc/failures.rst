Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from schematic-level runs at the
corner named, except where a note says that they come from the extracted slice.

Standard transmission gate at mid-rail
--------------------------------------
A transmission gate of nfet_01v8 and pfet_01v8 measured about 600 kOhm at 0.855 V at ss_cold,
because both devices are nearly off there once body bias is added. The gate now uses
nfet_01v8_lvt (L = 0.5 um) and pfet_01v8_lvt (L = 0.35 um), which gives 18.9 kOhm at worst.

Clock generator gap too short
-----------------------------
The first delay chain of four inverters at L = 1 um gave a 2.5 ns gap and a 1 ns lead at tt,
because a short-channel stage is only about 0.5 ns. The chains are now six stages at L = 2.4 um,
about 2.7 ns each, for a 15.8 ns gap and a 5.3 ns lead at tt.

Early phase rising before its phase
-----------------------------------
p1e rose 5 to 10 ps before p1, because the NAND tripped while the heavily loaded p1 was still
rising and the lightly loaded p1e driver caught up. The p1e pull-up was halved to 0.84 um, and
p1e now rises 39 to 215 ps after p1.

Systematic OTA offset from the nulling replica
----------------------------------------------
The OTA showed -19 mV of systematic offset, because the diode that sets the nulling device's
gate was stacked in the mirror's diode branch and left the two mirror devices at 0.17 V and
0.85 V. The stacked diode moved into its own Ib/4 replica branch.

Bias pin headroom at ss_cold
----------------------------
With a PMOS mirror of W/L 2, vdd - ibias reached 0.76 V at ss_cold in the wide range, too close
to the cascoded sink's compliance. The mirror was widened to W/L 4, which gives 0.70 V.

Bias operating point with EN low
--------------------------------
The operating point with EN low did not converge at ss_cold, because a clamp on the cascode
bias held the long W = 0.42 um, L = 20 um device at zero bias and its internal nodes went
singular. The clamp was removed, since that device discharges the cascode bias once the
reference branch is off.

Reset released one count late
-----------------------------
In the first whole-filter runs at tt the reset flop missed its count and rst was released after
33 cycles instead of 17, or never. The simulator's time step across a clock edge grew to 280 ps,
longer than the counter's clock-to-Q, so the flop saw its new D input in the same step as its
clock. The fixture then set chgtol = 1e-15 and trtol = 14, and this note said that the count
was right. It was not: ctrl alone counted right with those options, but inside the whole filter
VOUT left VCM 14.5 clock periods into the start-up run at tt and ss_cold and 17.5 at ff_hot,
where the RTL releases rst at 18.5. No figure noticed, because nothing looked at the logic.

Every whole-filter run now saves clk, EN, RANGE, bias_en, rst and range_q, and
``magpie.sequence`` replays the RTL on the run's own EN, RANGE and clock edges and counts every
output change that is missing, extra or more than 100 ns late (the sequence rows). Start-up at
tt, with the same deck and the machine at a load of about 5 on 8 cores, gave:

.. list-table::
   :header-rows: 1

   * - Logic in the whole filter
     - Simulator options
     - Run time
     - rst after bias_en
   * - kit-cell netlist
     - chgtol = 1e-15, trtol = 14
     - 4 min 36 s
     - 12 edges
   * - kit-cell netlist
     - chgtol = 1e-15, trtol = 7
     - 7 min 11 s
     - 20 edges
   * - gate netlist in Icarus (d_cosim)
     - chgtol = 1e-15, trtol forced to 1
     - 7 min 19 s
     - 16 edges

The kit-cell flops miscount in both directions at trtol = 7 as well, which already costs as
much time as d_cosim did at first. Gear integration and a step limit while the logic switches
were not tried. Both make a run slower, and d_cosim with the setting below takes less time than
the kit-cell runs at trtol = 14 and counts right. The whole-filter decks
now run the synthesised gate netlist of ctrl in Icarus through d_cosim, with the kit's
functional cell models and 10 ns a gate, between kit-cell buffers as transistors (buf_1 at the
inputs, buf_2 at the outputs). The gate netlist as kit-cell transistors is still built and
tested on its own (``tests/test_gatenet.py``).

Icarus alone would not have made up the time. ngspice drops trtol to 1 whenever a deck holds an
XSPICE device and logs "Reducing trtol to 1 for xspice 'A' devices", which made the d_cosim run
as slow as trtol = 7 with transistor flops. ``set xtrtol=14`` keeps the analog blocks' trtol,
and the charge tolerance goes back to its default, because it was tightened only for the
transistor flops. 100 us of the shutdown bench took 30 s with trtol forced to 1, 10 s with
xtrtol = 14 and chgtol = 1e-15, and 4.2 s with xtrtol = 14 and the default chgtol. tone_narrow
at tt, on the same tree, against tighter settings:

.. list-table::
   :header-rows: 1

   * - trtol
     - chgtol
     - gain_db
     - thd_pct
     - resid_db
     - power_uw
   * - 14 (kept)
     - default
     - -0.1442
     - 0.0209
     - 75.9
     - 17.188
   * - 7
     - default
     - -0.1409
     - 0.0210
     - 75.8
     - 17.177
   * - 1
     - default
     - -0.1385
     - 0.0185
     - 77.1
     - 17.165
   * - 1
     - 1e-15
     - -0.1400
     - 0.0741
     - 65.6
     - 17.163

Sampled VOUT of the last run differs from the kept one by 0.51 mV rms and 0.96 mV at most,
slowly along the tone. Why the tighter charge tolerance alone raises THD and the residual was
not found. Every setting meets thd_narrow and the residual row by a wide margin.

Logic run voided by the Icarus shim
-----------------------------------
The first CI run with the logic in Icarus lost stop at ff_hot: ngspice rejected a step at the
bias_en edge (11.72 us) and went back 1.07 ns, after Icarus had already run to the end of that
step. The shim printed "Error: time reversal (1.172385e-05->1.172278103e-05) in Icarus Shim
VPI!" twice, and sign-off voids any run with an ngspice error, although the transient ran to its
end. The shim only reports a step back of more than one Icarus tick, and the inputs never
change inside such a step, so the gate netlist now runs with a 10 ns tick and 10 ns a gate, with
the timescale lines of the kit's cell models dropped in the build (they set a 1 ps tick for the
whole simulation). stop at ff_hot then ran with no such message, and the outputs followed their
clock edge by 16 to 20 ns, within the 100 ns that the sequence rows allow.

Whole-filter run time
---------------------
The first whole-filter run took 5 minutes for 288 clock cycles, against the 3 minutes allowed.
The control logic's 300 kit-cell transistors took 70% of the time. The KLU solver, trtol = 14
and records cut to 224 cycles brought a run to about 4 minutes alone and 4.5 to 7.5 minutes
under the eight runs at a time of CI. Device bypass made runs about 30% faster but is left off
(see below). With the logic in Icarus and xtrtol = 14 (see the reset note), tone_narrow at tt
took about 3 minutes with the machine at a load of about 5 on 8 cores. The README gives the run
times of the CI run.

Singular matrices at ss_cold
----------------------------
With device bypass and the KLU solver, tone_wide at ss_cold stopped at 344.8 us with "timestep
too small", after a singular matrix at integrator 1's shared plate, which floats between its two
plate switches during the non-overlap gap. Dropping either option let that run through, but
without KLU every run was about 40% slower, and without bypass tone_narrow at ss_cold stopped
at the bias turn-on instead, on a singular matrix at the cascode bias node vcas. That node was
held only by one W = 0.42 um, L = 20 um diode, which sits at zero bias while the bias is off.
The diode is now a stack of four L = 5 um devices with a common gate (vcas moved from 0.73 V to
0.76 V at tt). With it, tone_narrow and tone_wide at ss_cold ran through with both options and
with KLU alone. The plate failure was not isolated further than that.

Bias turn-on with a longer step limit
-------------------------------------
Raising the step limit from 500 ns to 1 us (and from 125 ns to 250 ns in the wide range) made
tone_narrow and tone_wide at ss_cold stop at the bias turn-on, the second clock edge after EN,
on a singular matrix at the cascode bias node vcas. That node is only held by the long diode
device while the bias is off. The limits went back to 500 ns and 125 ns.

Synchroniser flop flipping with bypass
--------------------------------------
In stop at ff_hot the fit residual of the 13.6 kHz tone fell to 41 dB against the 40 dB row.
The supply current showed the wide-range bias for two cycles: range_meta, whose D input is low,
had risen to 1.96 V at cycle 89 and range_q had followed. The same run without device bypass, or
with bypass at the default trtol, kept range_meta at 0 V. Bypass was then turned off in the
whole-filter fixture, and this note said that that fixed it. It did not: in the next CI run,
with bypass off, the supply current per clock still rose from 9.4 uA to 18 and 31 uA for three
cycles at a time (tone_narrow at ff_hot, cycles 29 to 31 and 161 to 163, and edge_narrow at
ff_hot, cycles 35 to 37, 144 to 146 and 198 to 200), inside the measured windows. The flops now
run in Icarus (see the reset note above), and the sequence rows fail on any range_q change that
RANGE did not cause.

Noise estimate took the wrong charge
------------------------------------
The estimate took Ci times the output noise of each integrator as the charge it keeps, dropped
everything below 1 kHz, spread 1 to 3.4 kHz as white noise, and left out the c12, c23 and
held-VOUT samples, which gave 578 uVrms at tt. The charge kept is Ci times the noise across Ci,
v(vK, sumK). The estimate now takes that from .noise, carries the amplifiers' noise below the
band edge through the ladder's noise gains, and counts every sampling instant (see the README).
It gave 272, 227 and 331 uVrms at tt, ss_cold and ff_hot in a run of the noise bench on the tree
with the present OTA and bias.

OTA offset of eight times the plan
----------------------------------
The kit gives pfet_01v8_lvt a threshold mismatch of 10.9 mV um, so the 10 um2 input pair alone
was near 4.9 mV sigma, and the 4 um2 mirror load in weak inversion added about 3 mV. The block
read 6.1 mV sigma and VOUT reached 51.8 mV over ten seeds. The attempts, with the block's sigma
over 30 seeds at tt and the worst pm_reset and gain margin over the three corners:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pair W/L
     - Load W/L
     - Nulling W/L
     - Sigma (mV)
     - Load / pair share (mV)
     - pm_reset (deg)
     - Gain margin (dB)
   * - before
     - 10/1
     - 4/1
     - 1.5/1
     - 5.67
     - 3.32 / 3.65
     - 85.0
     - 10.9
   * - 1
     - 40/4
     - 4/8
     - 2.2/2
     - 1.47
     - 0.89 / 0.92
     - 53.1
     - 17.4
   * - 2
     - 48/5
     - 4/8
     - 2.2/2
     - 1.33
     - 0.89 / 0.75
     - 47.3
     - 16.7
   * - 3
     - 48/5
     - 6/12
     - 2.2/2
     - 1.09
     - 0.58 / 0.75
     - 41.0, missed
     - 17.4
   * - 4, kept
     - 48/5
     - 5/10
     - 1.6/2
     - 1.18
     - 0.70 / 0.75
     - 51.9
     - 13.1

The larger load adds a mirror pole, which takes phase from the reset loop of integrator 3 with
its 1 pF load. Attempt 3 with a nulling width of 1.4 um gave 53.1 degrees but 11.3 dB, 1.0 um
gave 5.5 dB and 1.8 um gave 47.3 degrees. The kept design has the load in moderate inversion,
the second stage and both replicas at the load's current density, and the replica branch at Ib
instead of Ib/4, which costs about 1.35 uW narrow and 5.4 uW wide. Over ten seeds at tt the
block reads 1.26 mV sigma and VOUT 0.17 to 3.55 mV. thd_narrow at ss_cold with the worst of
those seeds (seed 6) was run once outside CI: 0.0278%, against 0.0251% without mismatch.

Nulling resistor below crossover
--------------------------------
The nulling device's gate came from a replica at four times the second stage's current density,
so Rz gm6 was 2.7 narrow and 3.7 wide at ss_cold, and in the wide range the loop gain flattened
at -7 to -10 dB from 10 to 30 MHz with the phase turning back, so 8 of 12 states never crossed
-180 degrees by 100 MHz. The replica now runs at the second stage's density, and the pm bench
sweeps to 1 GHz. Rz gm6 is 3.6 to 4.7 over the corners, above (1 + CL/Cc) of about 2.8 for
integrator 3, because that Rz is what keeps pm_reset of integrator 3 over 45 degrees with the
larger mirror load. Every state now crosses -180 degrees between 17 and 40 MHz, with at least
12.6 dB of gain margin.

Reference collapse at a RANGE change
------------------------------------
Switching the wide-leg gates onto IREF's gate dropped the reference from 0.654 to 0.373 V at
ss_cold, and V1 to V3 kicked by 42 mV. The legs are now switched between their cascodes and
bottom devices, with their gates on the reference in both ranges. At ss_cold the reference moves
23.8 mV instead of 282 mV and the kick is 33.3 mV. Of that kick about 30 mV stays with an ideal
4x current step in place of the bias cell, because the amplifiers answer the step in their own
bias. It settles to 0.0004 mV by the first sample.

Repairs at the crossings
------------------------
The first run of ``make crossings`` missed two rows. alias_narrow read 7.83 dB against 8 dB with
ss devices and low R and C at -20 C, where the anti-alias pole sits highest. The four resistors
went from L = 89.4 to 98 um, which gives 9.42 dB at ff_hot and 8.50 dB at that crossing, the
least of them, and moves the passband by about 0.01 dB. range_kick read 57.7 mV at tt and 85 C against 50 mV,
and the sign-off corners read 49.5 mV at tt and 54.9 mV at ff_hot once the OTA had been resized,
against 33 mV with the old OTA. The wide-leg switches now take RANGE through 400 k and 1 pF. A
1.2 us time constant brought the kick to 16 mV at tt but left 0.81 mV at the first sample, and
0.5 us left 0.09 mV at ss_cold, too close to the 0.1 mV row. At 0.4 us the kick is 22 to 43 mV
at the sign-off corners and 24 to 38 mV at the crossings, with at most 0.028 mV left at the
first sample. The second crossings run met every row.

Pins of the drawn slice found at the cell's centre
--------------------------------------------------
The first integrator 1 layout shorted every port to every other in LVS, while DRC was clean.
The top level finds each subcell's pin with Magic's ``findlabel``, which only moves a box that
it starts from, so every lookup returned the centre of the subcell's box and every drop landed
on the same spot. The lookup now starts from an empty box and stops the script when a pin is
not found. The capacitor array was also placed by its origin, which is the centre of Cin's
unit, while ``getcell`` places a cell by its lower left corner. It is now placed by that corner,
and LVS matches (``signoff run signoff/integ1.toml`` in the CI run of revision 3af2efa).

Coupling into the summing node of the drawn slice
-------------------------------------------------
The slice's first charge transfer after reset, Cin/(Ci1 + Ct1), read 0.64 % low at tt and
0.72 % low at ff_hot on the extracted netlist, against 0.005 % on the schematic and 0.5 % in its
row. Three causes were found in the extraction. The OTA's vinn trunk ran beside its vout trunk
for about 25 um, which put 2.0 fF across Ci1. Magic gives every MIM a top-plate fringe of about
0.19 fF per um of perimeter on top of the kit model's own perimeter term, and Cin's unit, which
sits among Ci1's units, lost part of that fringe to their plates: 5.0 % of Cin against 5.3 % of
Ct1 and Ci1. And 1.2 fF lies between the plate node and V1.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - First transfer, tt / ss_cold / ff_hot
   * - 1
     - vout trunk moved two places from vinn (inn to V1 down to 0.67 fF)
     - -0.508 / -0.446 / -0.579 %
   * - 2
     - every bottom plate widened round its MIM by 1.0, 0.6 or 0.35 um
     - -0.65, -0.54 and -0.50 % at tt, computed from the extracted capacitances, not simulated
   * - 3
     - only Cin's pieces widened by 0.6 um, where all three fringes come out at 5.3 %
     - -0.185 / -0.162 / -0.209 %

Attempt 2 added fringe under Ci1's summing-node straps as well, so Ci1 grew faster than Cin.
Attempt 3 was kept, and the settled gain Cin/Ct1 reads +0.03 % at every corner. The figures
of attempt 3 are those of the CI run of revision 3af2efa. Moving the
vout trunk also put the OTA's vout pin on the switch row's vss drop, which LVS reported as V1
shorted to the substrate. The switch row moved 1.5 um east, and LVS matched again.

RANGE kick on the extracted slice
---------------------------------
With the extracted slice in place, range_kick read 50.2 mV at ff_hot against its 50 mV row,
where the schematic read 43.3 mV. The kick is V1's, and dropping the extracted wiring
capacitors one group at a time put it on the OTA's first-stage output (stage1): its 35 fF of
wiring (the drain tracks of both pair rows, the mirror and the west trunk) adds about 0.22 mV
of kick per fF, whatever the far side of the capacitor is. The amplifiers answer the 4x bias
step by recharging stage1, so the kick grows with that node's capacitance and with the speed of
the step. RSLOW went from 400 k to 450 k (0.45 us with its 1 pF), which gives 47.6 mV at ff_hot
and leaves at most 0.051 mV at the first sample (ss_cold) against the 0.1 mV of range_kick_left,
in the CI run of revision 3af2efa. ``make crossings`` met both rows at every crossing after the
change.

Model output held after EN falls
--------------------------------
The first ladder model cleared its integrators only at the end of a phase 1. When EN fell, rst
rose at once, but VOUT stayed off VCM until the next clock edge, and for as long as the clock
was stopped. The logic bench counted 127 failed checks, then 129 once it also toggled RANGE
with EN low, each of them "vout with rst high". The reset switches short every Ci whenever rst
is high, so the model now has rst in its sensitivity list and clears all three integrators on
it, with or without a clock. The logic bench then counted 0. The f3db and agreement runs hold rst low
throughout, so the change cannot move them.

Model block runs without the kit's ngspice settings
----------------------------------------------------
The first model gain run stopped at tt with "Pclm = -0.0258 is not positive" for XMB3X of the
bias block. The model's decks ran ngspice without the kit's initialisation, which every
sign-off deck gets (``ngbehavior=hsa`` for the kit's parameter rules and ``ng_nomodcheck``).
The bias mirror's three-finger devices (nfet_01v8, L = 4 um, W = 6 um) bin into
nshort_model.11, where the width, length and area terms take pclm from 0.835 to -0.026 at
nominal size, so BSIM4's parameter check stops the run at every corner, mismatch or not.
``magpie/model.py`` now writes the kit's spinit as the run's ``.spiceinit``, as sign-off does,
and the gain run biases the amplifiers from the bias block again. With the same settings the
settling figures changed sign (integrator 1 narrow from -0.00036 to +0.00036 at tt sample 1),
and f3db_narrow moved from 4.6760 to 4.6743 kHz. The sign change was put down to the resolution
of the transient alone, but the deck also sampled where its two copies switch apart (see Settling
read at the switching edge). The negative pclm stays in the kit's model of those devices, as in every
whole-filter run. The mirrors are cascoded, so their own output resistance matters little.

CI over its 30 minutes with the model bench
-------------------------------------------
The first whole CI run with the model (revision 810ab14) took 34 minutes on 8 cores. A model
run took about 60 s: 43 s in the settling transient and 13 s in the Verilator build, most of it
compiling Verilator's own runtime. The model rows run it 30 times, and the C23 fault runs those
30 again at two jobs, which took 12.7 minutes. The settling deck now releases reset a quarter
period after the start, stops 2.25 periods later and takes larger step limits (18 s), and the
build reuses the runtime objects of ``make model``, which take no parameter (4 s). At tt sample 1
integrator 1's narrow settling fraction moved from 0.00036 to 0.00065, less than the 0.0007 that
the change of ngspice settings alone had moved it, and f3db_narrow from 4.6743 to 4.6739 kHz. The CI run of revision 09c5198 took 27 minutes,
with 6 minutes of faults, and that of 3aaeda9 25 minutes.

Wide-range distortion from the anti-alias range switch
------------------------------------------------------
tone_wide at ss_cold gave 0.33% THD at VOUT against 0.036% at tt, with a fit residual of 52.8 dB.
The range switch in aa was a standard-threshold transmission gate (4/0.15), which reaches 52 kOhm
near mid-rail at ss_cold, so the wide-range pole moved with the signal. The switch is now an lvt
pair (nfet 8/0.5, pfet 16/0.35), at most 0.91 kOhm over VCM +- 0.45 V at ss_cold, and tone_wide at
ss_cold gives 0.077% (schematic run). The anti-alias node alone now has 0.009%, so the rest comes
from the integrators. In the CI run of revision 9c80f2d (extracted slice) the thd_wide row reads
0.030, 0.074 and 0.026 % at tt, ss_cold and ff_hot.

VOUT leaving VCM while the bias starts
--------------------------------------
The clamps opened on bias_en, while the second stages had no current, so VOUT reached -0.49 V
from VCM in edge_wide at ss_cold. The clamps were made about 3 kOhm (sw_hold) and held until the
first counted edge, and the reset switches became transmission gates. startup at ss_cold then
still showed a 115 mV jump on VOUT at that edge, decaying over 0.6 us. While the output is clamped
the loop gain is small, so the first stage's output (stage1) only crawled from 0.2 to 0.43 V in
the 7.8 us before the edge, against 0.66 V in equilibrium, and the second stage pushed VOUT up
once released. ctrl now opens the clamps on the eighth counted edge, when stage1 has settled, and
the same run gives 4.8 mV. In edge_wide at ss_cold, one clamp on VOUT still let it move 35 mV as
the bias started. Integrator 3 now has three clamps in parallel, which gives 12.1 mV (12.6 mV at
1.2 uA of IREF). All figures above are schematic runs made while the repair was built. In the CI
run of revision 9c80f2d (extracted slice) the enable rows read at most 7.1 mV (startup) and
12.2 mV (edge_wide) over the three corners.

Reset margin of integrator 3 with 2 pF on VOUT
----------------------------------------------
With 2 pF on VOUT and the transmission-gate reset switch, pm_reset of integrator 3 was 45.6
degrees at ff_hot in the wide range. Two and four reset switches in parallel gave only 47.4 and
48.4 degrees, so the switch's pole was not the cause. A 7 Ib second stage with the nulling device
scaled with it gave 45.0 degrees, because Rz times gm6 stays the same while the load doubles. The
nulling device sets the margin: with the 7 Ib stage and the ota's own nulling device the margin
was 56.5 degrees, and with the ota's 4 Ib stage and a nulling device of W = 1.2 in place of 1.6 it
is 51.8 degrees at no cost in power. Integrator 3 uses the latter, as the cell ota_out. The CI
run of revision 9c80f2d (extracted slice) gives pm_reset at least 51.76 degrees over the three
integrators, corners and ranges, the least at ff_hot in the wide range.

VOUT past the swing after a RANGE change
----------------------------------------
The mode bench, now at every corner, drives VOUT 464.9 mV from VCM at tt and 463.3 mV at ff_hot
after a RANGE change under the 4 kHz tone at 0.4 V peak, against the 0.45 V swing, because the
ladder rings from the state of the old range into the new one. ctrl now clears the integrators
for the one cycle in which the bias and the clock change, so that the ladder restarts from VCM,
and the largest distance over the whole mode run is 400.3 to 404.0 mV at the three corners. The
recovery rows moved by one or two cycles (58 to 59 against 56 to 57). Both are runs with the
extracted slice, the first with ctrl's clear removed in a scratch copy. The CI run of revision
9c80f2d gives mode_excursion 400.7, 401.9 and 404.0 mV at tt, ss_cold and ff_hot.

Settling read at the switching edge
-----------------------------------
The first settling deck sampled each integrator 1 ns before its phase fell and took the share of
the step that still arrived in the hold phase as the unsettled fraction. Its two copies (inputs
above and below VCM) have their own clock generators and mismatch, so that sample could catch one
copy switching and not the other. The design review found one ff_hot seed reading -6.5e-3 where a
sample 10 ns earlier read under 4.8e-4, and with the bias cut eightfold the deck reported 3.4 to
9.3 % where the held step lost 0.7 to 3.6 %. The amplifiers also ran from ideal current sinks.

The deck now runs each step twice in the same circuit, at the range's clock and at a clock ten
times slower, and compares the two steps between held levels sampled 10 ns before each copy's
own hold phase lets go of its early line. The amplifiers run from the bias block and integrator 3
drives 2 pF. Two further changes were needed:

- Every output drifts by 1 to 2 V/s at all three corners, alike in both copies. Over the slow
  step that drift read as a loss of up to 5e-3 in one copy, so the fraction is taken on the
  difference of the copies, where it cancels.
- At ngspice's default reltol of 1e-3 the fractions moved from -2.9e-4 to +2.2e-4 (integrator 1
  narrow at tt) when only the slow run's step limit changed. The deck runs at reltol 1e-4, where
  the fractions at tt are within 1e-6 of a run at 1e-5.

The fractions are now below 1.4e-5 at every corner (doc/records.rst), and with IREF cut to
0.125 uA the deck reads 0.2 to 3.1 %. It takes 46 s at tt, where the old deck took 18 s.

Planted model fault larger than its note
----------------------------------------
The first planted model fault gave integrator 1's termination the value of C12. Its note said that
C12 is about 6 % smaller than CT1 and that the fault moves the model's corner 1.8 % and the gain at
4.72 kHz 0.34 dB. In the CI run of revision 3084ed3 model_edge_narrow read 0.63 to 0.72 dB on it,
and the model at tt put the corner at 4.843 against 4.674 kHz (+3.6 %), because C12 is 11 %
smaller than CT1 (146.5 against 165.0 fF at tt). The fault is now CT3 in place of CT1, the
termination of integrator 3 on the next line of the model, 5.9 % smaller: +1.9 % on the corner
(4.764 kHz at tt, inside the window) and +0.36 dB at 4.72 kHz in the model. edge_narrow at
ss_cold with it reads model_edge_narrow 0.294 dB against the 0.1 dB row.

Crossings without the shutdown figure as printed
------------------------------------------------
The first crossings run after the shutdown bench gained ``as_printed = ["park_mv"]`` in sign-off's
configuration failed shutdown_hold at every crossing (0.0236 mV read as a figure that lacks its
unit's prefix), because the crossings configuration lists its benches again and had not been
given the same key. With it, every row is met at every crossing.

Anti-alias pole sized on the sign-off corners alone
---------------------------------------------------
The planned move of the pole to 75 and 300 kOhm with 17 pF met the alias rows at the lowest clocks
(8.8 dB at ff_hot), but at the top clock R fs Cin read 0.0121 against 0.011 at ss_cold, where Cin
is 0.245 pF rather than the nominal 0.207 pF. Taking R to 64 kOhm with 20 pF met both at the three
sign-off corners (8.86 dB and 0.0104), yet the crossings of R and C with the process broke each end
in turn. With ss at -20 C and low R and C the narrow alias read 7.96 dB at 0.8 times the clock, and
with ff at 85 C and high R and C R fs Cin read 0.0117 at 1.2 times the clock. The two ends pull R
apart, so C is raised past what the pole alone asks: four 58 kOhm segments into 24 pF. The alias
rows then read at least 8.58 dB and R fs Cin at most 0.0106 at every sign-off corner and crossing,
from the alias bench alone, run with ``signoff sim`` at revision cdb6580.

Record end rounded by the control block
---------------------------------------
The first envelope runs at 1.2 times the clock set their stop time in the control block from a
``.csparam`` vector, which ngspice substitutes with six significant digits. The narrow records
ended 3.3 ns before 1.75 ms / 1.2, and the post step refused them as stopped short. The whole-filter
decks now give the stop time and step limit on a ``.tran`` card, whose braces keep full precision,
and the control block calls ``run``.

Amplifier noise past the stretch row
------------------------------------
The noise estimate read 265.7, 222.5 and 321.9 uVrms at tt, ss_cold and ff_hot against the
250 uVrms stretch row, most of it the amplifiers' wideband noise kept across each Ci. By device
(.noise of v(v2,sum2) from 64 kHz to 10 GHz at tt, narrow range, frozen ladder) the mirror load
took 43.6%, the second stage MN6 14.2%, the nulling device MNZ 13.6% and the input pair 11.2%.
Single-device runs of the kit's models give a channel noise of 1.9 times 4kT gm for nfet_01v8,
1.55 for nfet_01v8_lvt and 0.54 for the pfet_01v8_lvt pair, and the mirror's gm is about the
pair's (6.2 against 6.1 uS at 0.33 uA), so the mirror makes about 3.5 times the pair's noise.
Three attempts were made.

1. The mirror load in nfet_01v8_lvt at the same size: 252.8, 209.5 and 310.5 uVrms (mirror
   38.5%). Its drain then sat 0.14 V above the diode, against a second stage of standard
   threshold, which added about 1.7 mV of systematic offset (mean of ten seeds 1.88 mV).
2. Every nfet of the signal path and its bias in lvt (MN3, MN4, MN6, MNZ, MNB1, MNB2), so that
   the densities track again (0.25 mV nominal offset), with the nulling devices narrowed to
   1.4 and 1.05 um to hold Rz: 246.5, 202.9 and 306.5 uVrms. The lowest wide crossover at
   0.8 uA fell to 1893 kHz, 2% above the 1.85 MHz row.
3. As 2 with the nulling devices at 1.3 and 0.98 um: 254.4, 210.2 and 314.9 uVrms, the lowest
   wide crossover at 0.8 uA back at 1953 kHz and every margin a little wider (reset margin
   50.9 against 49.4 deg at worst). The amplifier's DC gain falls by 5 dB (75.9 dB at worst
   against the 60 dB row). This design is kept.

The other levers cost a binding row or its margin, from screening runs at tt that were not kept.
A lower Rz (wider MNZ) cut the noise but took the reset margin to 37.7 deg. A longer mirror
pulled the wide crossover at 0.8 uA down to 1735 kHz. MN6 at 8/4 cost the reset loops 12 deg. A
1 pF filter on the bias line gave 2.4%. Ten times the pair's width gives only 17% more gm, because
the pair is already near weak inversion's gm/Id. What is left is the noise bandwidth that the
crossover needs, so the row can be met only with more capacitance (kT/C of larger branch and
Miller capacitors) and the current to keep the crossover, which the 10% power allowance does not
give. The stretch row stays missed and printed, at 314.9 uVrms at ff_hot from the noise bench
after the third attempt. The Miller capacitor of 0.7 pF, chosen later for the envelope's
crossover (see Range kick from a larger bias leg), raises it to 323.6 uVrms at ff_hot in a
``signoff sim`` run, and the CI figure is in the README.

Wide-range distortion at 1.2 uA
-------------------------------
The first run of the envelope's tone benches, on the amplifier with standard-threshold nfets
(``signoff run envelope/envelope.toml`` started at revision e8c487c), read thd_wide at 0.092 to
0.102% at ss_cold with IREF at 1.2 uA, against the 0.1% row, and 0.061 to 0.071% at 0.8 uA. With
every nfet of the amplifier in lvt (the third noise attempt) make envelope at revision 460fae7
read 0.071 to 0.076% at the same points, and ``signoff sim`` of tone_wide at ss_cold and 1.2 uA
read 0.075% at the nominal clock. The cause was not isolated. The amplifier's gain at the swing
ends in ota_ac at ss_cold and the bias of 1.2 uA is 81.7 dB with the old devices and 77.2 dB with
the new, so it is not the small-signal gain there. The row thd_wide_iref now holds it at 1.2 uA at
every corner in CI (at most 0.0731% in the CI run of 5572f95), and the final make envelope
(circuits of de1ea8c) reads at most 0.0763%.

Supply coupled through the input pair's well
--------------------------------------------
The first whole-filter run with a 20 mV, 1 kHz tone on VDD (psrr_narrow, make datasheet-figures
at revision 427b3e0) gave only 12.2 to 13.5 dB of supply rejection in the narrow range, 4.5 mV on VOUT, and twice that at 2 kHz. Copies
of the tt deck with one supply path made clean at a time found the cause. A clean supply for
clkgen and ctrl, for IREF, for the second-stage loads or for the switches' bodies left VOUT at
4.46 to 4.69 mV, while a clean n-well under the input pairs alone took it to 0.037 mV. Each pair
(pfet_01v8_lvt 48/5 in weak inversion) has about 0.34 pF from gate to body, against 0.13 pF to
its source, and with the well on VDD that capacitance puts Cgb times the change of VDD onto Ci
every cycle, which the ladder takes as a differentiated input.

The pairs were then given a well of their own tied to the tail node (revision 0b919cc). PSRR rose
to 45.1 to 46.9 dB, but the tail now carries the gate-to-body capacitance and, in the extracted
slice, the well's capacitance to the substrate, and the tail moves with the bias and the signal:

- range_kick read 70.9, 47.5 and 103.0 mV at tt, ss_cold and ff_hot against 50 mV (``signoff
  sim``), most likely because the tail's step when the wide legs switch on now couples through
  Cgb onto each summing node. That was not checked by a separate run.
- thd_wide read 0.1055 % in make envelope at ss_cold with 1.2 times the clock, 55 % duty and
  1.2 uA (0.0765 % before), and 0.0437 % there with integrator 1 as its schematic, whose pair has
  no well capacitance. tone_wide at tt read 0.065 % against 0.034 %.
- The noise estimate rose to 263.4, 209.0 and 337.2 uVrms.

The change was reverted, so the pairs' wells are on VDD again, and make datasheet-figures at
revision f3894a3 reads 12.2 to 13.5 dB again. It stands in signoff/pending. A quiet well supply (a pin of its own, or an RC
filter with its pole well below the band) would keep the tail free, and the run with only the
wells clean bounds it at about 55 dB.

Range kick from a larger bias leg
---------------------------------
To meet the envelope's 1.85 MHz crossover at 0.8 uA and ss_cold, integrator 1's wide bias leg was
first made 15 % larger (3.6 units), which gave 1953 kHz. range_step was not run after that change,
and it read 53.1 mV at ff_hot against the 50 mV of range_kick (47.5 before), the kick of
integrator 1 when its larger leg switches on. Slowing the legs' switching (RSLOW 550 to 900 kOhm
in place of 450) took the kick under 50 mV but left 0.12 to 0.38 mV at the first sample at tt or
ss_cold against the 0.1 mV of range_kick_left, because the resistor is slowest at ss_cold,
where the kick is small. A separate, slower leg for the extra current left 1.3 to 2.4 mV at the first sample. The
legs are back at three units, and the ota's Miller capacitor is 18.6 um square (0.7 pF) in place
of 20 um square, which raises every loop's crossover in the ota's two integrators by about 14 %
without a larger current step. Integrator 1 then reads 1943 kHz at 0.8 uA and ss_cold, range_kick
47.7 mV at ff_hot and range_kick_left 0.075 mV at ss_cold (extracted slice, ``signoff sim`` on
the circuits of de1ea8c), and the CI run of revision 5572f95 gives the same three figures.
