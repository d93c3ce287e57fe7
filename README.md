# magpie-ladder

magpie-ladder is a switched-capacitor channel filter for one I or Q path of a narrowband
sub-GHz receiver baseband, on SKY130 at 1.8 V. It is a third-order, 0.1 dB ripple Chebyshev
lowpass built as a leapfrog of three stray-insensitive SC integrators with LDI clocking, so that
the response rests on capacitor ratios and the clock alone. The ripple edge is the clock divided
by 37.65: 3.4 kHz at 128 kHz in the narrow range and 13.6 kHz at 512 kHz in the wide range.
RANGE scales every amplifier's bias by four together with the clock, so the narrow range draws
only what its speed needs.

```
             RANGE   EN          CLK
               |     |            |
          +----v-----v---+   +----v----+
          |     ctrl     |-->|  clkgen |--> p1 p1b p1e p1eb p2 p2b p2e p2eb
          +--+----+----+-+   +---------+
       range_q bias_en rst
             |    |    |
 IREF --> +--v----v-+  +-----------------> reset switch of each integrator
          |   bias   |==> Ib x1 or x4 to the three OTAs
          +----------+
 VIN --> [ aa: R, C ] --> integ1 --V1--> integ2 --V2--> integ3 --V3--> VOUT
                            ^  ^ Ct1      |  ^            |  ^ Ct3
                            |  +--V1      |  +-----V3-----+  +--V3
                            +-----V2------+
 VCM --> switch returns and OTA non-inverting inputs (2 pF inside)
```

Integrators 1 and 3 integrate on phase 1 and integrator 2 on phase 2. Each branch capacitor has
its top plate on a shared plate node that is switched between VCM and the summing node by the
early phases, so the signal-side plates are always released last. VOUT is integrator 3's output
and is held through phase 2.

## Results

Every figure below comes from the CI run of revision 5572f95 on a clean clone beside the project
(`.ci/run`, which ends with `signoff run signoff/magpie_ladder.toml`). The CI run of revision
6b52ff3, whose changes to the measurement code leave every figure as it was, gave the same worst
figure per corner for every row and the same fault figures, in 22 minutes. Rows marked "extracted
slice" come from benches in which integrator 1 is its extracted layout (with the wiring
capacitance that Magic finds) and every other block its schematic, the cells netlisted from
xschem with junction areas and estimated wire loads. Rows marked "schematic" come from block
benches that do not contain integrator 1. Rows marked "model" come from the real-number model of
the ladder, whose parameters come from block runs at the same corner and seed (integrator 1's
capacitors from its extracted layout). Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V,
-20 C, high R and C) and ff_hot (ff, 1.89 V, 85 C, low R and C). Every whole-filter bench
loads VOUT with 2 pF, the datasheet's largest load.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gain_narrow | -0.5 to 0.5 dB | -0.112 | -0.13 | -0.0931 | met, extracted slice |
| gain_wide | -0.5 to 0.5 dB | -0.113 | -0.133 | -0.0934 | met, extracted slice |
| atten_narrow | >= 28 dB | 31.9 | 32.3 | 31.6 | met, extracted slice |
| atten_wide | >= 28 dB | 31.8 | 32.2 | 31.5 | met, extracted slice |
| agree_narrow | <= 1 dB | 0.000935 | 0.0128 | 0.00832 | met, model against extracted slice |
| agree_wide | <= 1 dB | 0.0352 | 0.0298 | 0.0321 | met, model against extracted slice |
| thd_narrow | <= 0.5 % | 0.0247 | 0.0508 | 0.0257 | met, extracted slice |
| f3db_narrow | 4.5784 to 4.8616 kHz | 4.67 | 4.65 | 4.68 | met, model, 10 seeds |
| f3db_wide | 18.333 to 19.467 kHz | 18.7 | 18.6 | 18.7 | met, model, 10 seeds |
| edge_narrow_tt | -3.6 to -2.4 dB | -3.18 |  |  | met, extracted slice |
| edge_wide | -3.6 to -2.4 dB | -3.19 | -3.25 | -3.14 | met, extracted slice |
| ota_pm | >= 60 deg | 79.2 | 84.8 | 74.3 | met, extracted slice |
| startup | <= 1000 us | 252 | 252 | 252 | met, extracted slice |
| power_narrow | <= 24 uW | 17.3 |  |  | met, extracted slice |
| power_wide | <= 80 uW | 61.3 |  |  | met, extracted slice |
| noise_narrow | <= 250 uVrms | 260 | 214 | 324 | stretch, missed |
| offset | <= 20 mV | 8.19 |  |  | stretch, met, 10 seeds |
| logic_bench | <= 0 | 0 |  |  | met, RTL and model |
| logic_reset | <= 0 | 0 |  |  | met, RTL and gate netlist |
| flow_setup_slow | >= 0 ns | 1560 |  |  | met, routed ctrl |
| flow_hold_slow | >= 0 ns | 0.58 |  |  | met, routed ctrl |
| flow_setup_fast | >= 0 ns | 1562 |  |  | met, routed ctrl |
| flow_hold_fast | >= 0 ns | 0.108 |  |  | met, routed ctrl |
| flow_route | <= 0 | 0 |  |  | met, routed ctrl |
| switch_tau_n | <= 20 ns | 8.21 | 12.6 | 6.57 | met, schematic |
| switch_tau_tg | <= 20 ns | 4.84 | 8.52 | 3.66 | met, schematic |
| ota_gain | >= 60 dB | 77 | 75.9 | 78 | met, schematic |
| ota_swing_gain | >= 55 dB | 76.1 | 74.8 | 77.2 | met, schematic |
| ota_slew | >= 0.2 V/us | 0.506 | 0.431 | 0.612 | met, schematic |
| bias_drift | <= 5 % | 0.0519 | 0.0525 | 0.0551 | met, schematic |
| pm_hold | >= 45 deg | 76.9 | 81.5 | 72.5 | met, extracted slice |
| pm_reset | >= 45 deg | 58.4 | 63.5 | 53.2 | met, extracted slice |
| ota_gm | >= 10 dB | 14.4 | 15.8 | 13 | met, extracted slice |
| ugf_narrow | >= 350 kHz | 738 | 681 | 786 | met, extracted slice |
| ugf_wide | >= 1500 kHz | 2387 | 2308 | 2379 | met, extracted slice |
| ota_offset_sigma | <= 1.5 mV | 1.2 |  |  | met, schematic, 10 seeds |
| resid_tone_narrow | >= 40 dB | 74.8 | 68.8 | 74.3 | met, extracted slice |
| resid_tone_wide | >= 40 dB | 72.9 | 66.1 | 74.4 | met, extracted slice |
| thd_wide | <= 0.1 % | 0.0295 | 0.0704 | 0.0257 | met, extracted slice |
| resid_edge_narrow | >= 40 dB | 71.6 | 70.6 | 72.6 | met, extracted slice |
| resid_edge_wide | >= 40 dB | 71.4 | 71.2 | 72.1 | met, extracted slice |
| resid_stop_narrow | >= 40 dB | 68.6 | 69.4 | 66.3 | met, extracted slice |
| resid_stop_wide | >= 40 dB | 64.9 | 69 | 64.3 | met, extracted slice |
| model_gain_narrow | -0.1 to 0.1 dB | -0.0236 | -0.0187 | -0.0302 | met, model against extracted slice |
| model_gain_wide | -0.1 to 0.1 dB | -0.0235 | -0.0168 | -0.031 | met, model against extracted slice |
| model_edge_narrow | -0.1 to 0.1 dB | -0.0218 | -0.0268 | -0.0212 | met, model against extracted slice |
| model_edge_wide | -0.1 to 0.1 dB | -0.0189 | -0.0236 | -0.0242 | met, model against extracted slice |
| alias_narrow | >= 8 dB | 13 | 14.6 | 11.3 | met, schematic |
| alias_wide | >= 8 dB | 13.1 | 14.8 | 11.3 | met, schematic |
| clkgen_gap | 10 to 40 ns | 15.9 | 19.2 | 13.5 | met, schematic |
| clkgen_lead | 3 to 10 ns | 5.34 | 5.98 | 4.28 | met, schematic |
| clkgen_width | >= 47.5 % | 49.2 | 49 | 49.3 | met, schematic |
| clkgen_parked | >= 1 | 1 | 1 | 1 | met, schematic |
| range_ref_dip | <= 50 mV | 10.8 | 7.06 | 15.4 | met, extracted slice |
| range_kick | <= 50 mV | 34.1 | 20.7 | 47.7 | met, extracted slice |
| range_kick_left | <= 0.1 mV | 0.0155 | 0.0751 | 0.0254 | met, extracted slice |
| ugf_narrow_top | >= 440 kHz | 603 | 550 | 648 | met, extracted slice |
| ugf_wide_top | >= 1850 kHz | 2005 | 1943 | 2015 | met, extracted slice |
| ota_pm_iref | >= 60 deg | 77.7 | 83.4 | 72.8 | met, extracted slice |
| pm_hold_iref | >= 45 deg | 75.3 | 80 | 70.9 | met, extracted slice |
| pm_reset_iref | >= 45 deg | 56.3 | 61.7 | 50.9 | met, extracted slice |
| ota_gm_iref | >= 10 dB | 14.1 | 15.4 | 12.8 | met, extracted slice |
| clkgen_gap_top | 10 to 40 ns | 15.9 | 19.2 | 13.5 | met, schematic |
| clkgen_lead_top | 3 to 10 ns | 5.34 | 5.98 | 4.28 | met, schematic |
| clkgen_width_top | >= 47.5 % | 49 | 48.8 | 49.2 | met, schematic |
| clkgen_width_duty | >= 42.5 % | 44 | 43.8 | 44.2 | met, schematic |
| thd_wide_iref | <= 0.1 % | 0.0295 | 0.0731 | 0.0252 | met, extracted slice |
| alias_narrow_low | >= 8 dB | 11.2 | 12.8 | 9.49 | met, schematic |
| alias_wide_low | >= 8 dB | 11.3 | 12.9 | 9.59 | met, schematic |
| aa_load_narrow | <= 0.011 | 0.00755 | 0.00932 | 0.00596 | met, schematic |
| aa_load_wide | <= 0.011 | 0.00762 | 0.00945 | 0.00601 | met, schematic |
| f3db_narrow_top | 5.4941 to 5.8339 kHz | 5.59 | 5.56 | 5.61 | met, model |
| f3db_wide_top | 21.9996 to 23.3604 kHz | 22.3 | 22.2 | 22.4 | met, model |
| flow_reset | <= 0 | 0 |  |  | met, routed ctrl |
| sequence_tone_narrow | <= 0 | 0 | 0 | 0 | met, extracted slice |
| sequence_tone_wide | <= 0 | 0 | 0 | 0 | met, extracted slice |
| sequence_edge_narrow | <= 0 | 0 | 0 | 0 | met, extracted slice |
| sequence_edge_wide | <= 0 | 0 | 0 | 0 | met, extracted slice |
| sequence_stop | <= 0 | 0 | 0 | 0 | met, extracted slice |
| sequence_startup | <= 0 | 0 | 0 | 0 | met, extracted slice |
| sequence_shutdown | <= 0 | 0 | 0 | 0 | met, extracted slice |
| sequence_offset | <= 0 | 0 |  |  | met, extracted slice, 10 seeds |
| shutdown_current | <= 1 uA | 0.00322 | 0.000898 | 0.383 | met, extracted slice |
| shutdown_hold | <= 1 mV | 0.0001 | 0.000258 | 0.0195 | met, extracted slice |
| shutdown_parked | >= 1 | 1 | 1 | 1 | met, extracted slice |
| enable_narrow | <= 20 mV | 6.35 | 5.17 | 6.38 | met, extracted slice |
| enable_wide | <= 20 mV | 7.3 | 12.1 | 5.83 | met, extracted slice |
| mode_recover | <= 80 cycles | 58 | 59 | 58 | met, extracted slice |
| mode_enable | <= 100 cycles | 79 | 78 | 77 | met, extracted slice |
| mode_step | <= 800 mV | 590 | 593 | 586 | met, extracted slice |
| mode_excursion | <= 450 mV | 404 | 402 | 404 | met, extracted slice |
| sequence_mode | <= 0 | 0 | 0 | 0 | met, extracted slice |

Rows from gain_narrow to flow_route are the specification's, locked in
`signoff/magpie_ladder.limits.toml`. The rows below them are the project's own: switch time
constants, amplifier gain, slew, margins and crossover with 2 pF on VOUT, offset, bias compliance,
the fit residuals, the wide range's THD, the model's gain against the transistors' at each tone
bench's own tone, the anti-alias attenuation at the first alias band, the clock generator's timing
and parking, the reference and integrator kicks at a RANGE step, the reset test on the routed logic,
the control logic's sequence in every whole-filter run, the shutdown current of the analog blocks
and their hold, the distance of VOUT from VCM while the bias starts, recovery from mode changes, and
the operating envelope's ends (crossover and margins at 0.8 and 1.2 uA, the clock generator
at 614 kHz with 45 and 55% duty, the anti-alias pole at the lowest and highest clock, the model's
corner at the top clock, and the wide THD at 1.2 uA). A figure is the worst over the runs at that
corner (both range settings where a row has them). The noise figure is an estimate (see Benches)
and misses its stretch row, dominated by the charge that each integrator keeps across its Ci. The
offset is the worst of ten fixed mismatch seeds at tt in the wide range, and ota_offset_sigma the
standard deviation of the OTA's input offset over ten seeds.

The f3db rows are the model's, over ten fixed mismatch seeds at every corner. The agreement
rows compare the stop bench's own transistor attenuation at 4 fedge with the model's, built from
block runs that the stop bench makes in its own folder after its transient. The attenuation at
4 fedge moves little with the corner, so the model_gain and model_edge rows also hold the model's
gain at each tone bench's own tone, passband and 1.389 fedge, against the transistors' gain of the
same run (see Benches). The logic rows come from the Verilator bench and the Icarus reset test,
and the flow rows from the routed ctrl.

A RANGE change clears the integrators for one clock cycle, so that the ladder restarts from VCM in
the new range. Without that clear a RANGE change under a 0.4 V tone at 4 kHz drove VOUT past the
0.45 V swing (doc/failures.rst). The mode_excursion row holds the largest
distance of VOUT from VCM over the whole mode run, both RANGE changes and the EN cycle included.
When EN rises, the output clamps hold every integrator at VCM until the eighth counted edge and
the reset switches until the sixteenth. The enable rows hold the largest distance of VOUT from
VCM from EN rising until rst falls, in the narrow range (startup) and the wide range
(edge_wide). The same two benches were also run with IREF at 1.2 uA at the three corners, with
the extracted slice and outside CI (`signoff sim signoff/magpie_ladder.toml startup edge_wide
--corner tt,ss_cold,ff_hot --at iref=1.2e-6`, revision 3084ed3), and the datasheet's application
note "Enable and shutdown" gives their largest distance.

Two figures are judged as printed: range_step's kick_left_mv and shutdown's park_mv are listed
in their benches' `as_printed`, because sign-off would otherwise take their small values (down to
0.0001 mV) for a figure that lacks its unit's prefix. Sign-off also takes the figures of the
project's own commands (model, logic, reset, flow) as they print them.

Each block's shortest bench was also run at the crossings of the specification's ranges
(`make crossings`, outside CI). doc/crossings.rst holds the figures of that run at revision
f3894a3, with 2 pF on VOUT and the envelope's anti-alias rows, and every row is met at every
crossing.

The filter is specified over an operating envelope (clock 0.8 to 1.2 times nominal, 45 to 55%
duty, IREF 0.8 to 1.2 uA). The rows from ugf_narrow_top to f3db_wide_top hold its ends in CI at
every corner, and `make envelope` ran the tone and edge benches of both ranges at its eight
corners at ss_cold and ff_hot on the circuits of revision de1ea8c. doc/envelope.rst holds every
figure of that run, and every row is met at every point. Its waveforms were read as for CI:
sequence_errors is 0 and reset_edges 16 in all 64 runs, VOUT moves by at most 0.17 mV over the
last 150 ns before each sample, and 63 of the 64 runs have no cycle of supply current beyond
3 sigma of the run's mean (the other has one cycle at 3.3 sigma, 1.6% above the mean).

The datasheet's requirements (charge from VIN and VCM per edge, input thresholds, 20 ns clock
edges, supply rejection and group delay) come from `make datasheet-figures` at revision f3894a3.
Supply rejection is only 12.2 to 13.5 dB at 1 kHz, because each input pair's n-well on VDD couples
the supply onto its summing node. Tying the wells to the tails gave 45 to 47 dB but broke
range_kick and the wide THD in the envelope, so it was reverted, and the figure stands in
`signoff/pending` (doc/failures.rst).

The last line of sign-off is its verdict, and only SIGNOFF PASS is signed off. In the CI run of
revision 5572f95 both configurations end SIGNOFF PASS, with the four planted faults of
`signoff/magpie_ladder.toml` and the layout fault of `signoff/integ1.toml` each caught. The
noise stretch row is missed and printed, and gates nothing. `signoff/pending` holds one row of
the project's own, the supply rejection, which the specification gives no limit for.

## Getting started

The project needs the tools of its machine: ngspice 45 with its d_cosim code models, Icarus
Verilog, Verilator 5 with a C++ compiler, xschem, Yosys with read_slang, Magic, OpenROAD and
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row (it runs KLayout and Netgen
for the drawn slice). `make test` installs pytest 8.3.4 (pinned in `tests/requirements.txt`)
into `build/venv-test`, which sees the machine's numpy, and `.ci/run` calls `make test` and then
runs the whole sign-off. Only SIGNOFF PASS, the last line of a `signoff run`, is signed off.

The two set-up commands are `make typical` (the whole filter at typical) and `make test` (the
unit tests), each from a fresh clone with nothing else installed.

| Command | What it does |
|---|---|
| `make typical` | builds every view and runs the whole filter at tt: tone_narrow, tone_wide and stop |
| `make test` | builds every view, installs pytest into `build/venv-test` and runs the unit tests |
| `make signoff` | the whole sign-off over all corners, the slice's configuration and then the filter's, about 21 minutes on 8 cores (see Run time) |
| `make crossings` | each block's shortest bench at the crossings, and doc/crossings.rst |
| `make envelope` | the tone and edge benches at the corners of the operating envelope at ss_cold and ff_hot, and doc/envelope.rst, about 25 minutes on 8 cores |
| `make datasheet-figures` | the datasheet's measured figures at the three corners, then each figure's least and greatest value (`JOBS=2` caps the cores) |
| `make layout` | draws integrator 1 into `build/layout/integ1.gds` |
| `make wirecap` | extracts the slice and prints its wiring capacitance against the old estimates |
| `make layout-png` | writes `layout/integ1.png` from the GDS with KLayout's Python module (`$PYTHON_EXE`) |
| `make model` | builds the ladder model at its nominal parameters with its tone driver, `build/model/ladder_model` |
| `make logic` | the control logic's reset test in Icarus and its self-checking bench under Verilator |
| `make flow` | ctrl through the stock OpenROAD flow, with its slack at the slow and fast corners |
| `make records` | the model's long records at tt into `build/records`, recorded in doc/records.rst |
| `make plots` | the datasheet's PNG curves with `doc/plots.py`, from a sign-off run's values.csv and `build/records`, with matplotlib 3.11.2 (pinned in `doc/requirements-plots.txt`) in `build/venv-plots`, because matplotlib is not on the machine. CI does not run it |

`make` alone netlists the cells into `build/cells`, writes the capacitor arrays from the ladder
synthesis into `build/ladder`, synthesises `rtl/ctrl.sv` to kit cells in `build/ctrl`, both as
a transistor netlist and as a compiled Icarus simulation for d_cosim, and draws integrator 1.
While designing, one bench at one corner is run with
`signoff sim signoff/magpie_ladder.toml BENCH --corner tt`.

## Design

**Ladder.** `magpie/synth.py` computes the prototype (g = 1.0316, 1.1474, 1.0316), prewarps it
for LDI, fits the exact sampled-data response of this switch phasing back to the prototype
(the terminations see undelayed samples, so they and the integrating capacitors move by a few
percent), and scales V1 and V2 down by about 1.46 and 1.49 so that all three nodes peak at the
same level. The base branch is 150 fF. The unit is about 100.7 fF (6.945 um square of
cap_mim_m3_1), chosen so that the smallest branch (V3 into integrator 2) is exactly one unit.
Every other capacitor is whole units plus at most one rectangle with the unit's
perimeter-to-area ratio. The realised set puts the -3 dB point at 1.390 fedge and gives
30.9 dB at 4 fedge in the difference equations.

**Integrators.** `netlist/integ1.spice` to `integ3.spice` hold one OTA, the integrating array,
a transmission-gate reset switch across it, an output clamp to VCM, the plate switches and the
branch arrays. The summing
node and the amplifier's gate are separate ports, joined at the top level, so that the pm bench
can break the loop there.

| Cell | Contents |
|---|---|
| ota | two-stage Miller OTA, pfet_01v8_lvt input pair (W/L = 48/5), nfet_01v8_lvt mirror load 5/10 in moderate inversion, 0.7 pF Miller MIM (sized for 1.85 MHz at 0.8 uA in integrator 1), triode nulling device (nfet_01v8_lvt 1.3/2) biased from a replica at the second stage's current density, power-down clamps. Every nfet of the signal path and its bias is lvt, because the lvt model has less channel noise per gm (1.55 against 1.9 times 4kT gm). Tail 2 Ib, second stage 4 Ib |
| ota_out | integrator 3's amplifier: the ota with a nulling device of W = 0.98 in place of 1.3 and the 0.8 pF Miller MIM, for 2 pF on VOUT |
| bias | cascoded NMOS mirror from IREF (1 uA), Ib = 0.333 uA per OTA, three more units per output for the wide range, switched between their cascode and bottom device so that their gates stay on the reference |
| sw_n | one nfet_01v8_lvt, W/L = 0.5/0.5. At L = 0.5 um its threshold is 0.71 V at ss_cold with VCM on the source |
| sw_tg | nfet_01v8_lvt 0.42/0.5 with pfet_01v8_lvt 0.84/0.35, 18.9 kOhm at worst over VCM +- 0.45 V. Signal-side switches and the reset switch |
| sw_hold | output clamp, nfet_01v8_lvt 2.5/0.5 with pfet_01v8_lvt 5/0.35, about 3.4 kOhm at VCM at ss_cold. One on V1 and V2, three on VOUT |
| clkgen | gated input stage, cross-coupled NOR latch, six-stage L = 2.4 um delay chains, early phases from a NAND of the fourth tap and the phase. With en low it parks in phase 1 |
| aa | four 58 kOhm res_high_po segments into 24 pF of MIM (pole at 29 kHz narrow and 114 kHz wide at tt). An lvt transmission gate (nfet 8/0.5, pfet 16/0.35, at most 0.91 kOhm over the swing at ss_cold) shorts three of them in the wide range. R is set by R fs Cin at the top clock with high R and C, and C by the alias band of the lowest clock with low R and C |
| ctrl | `rtl/ctrl.sv`: EN and RANGE synchronisers, bias enable, output clamps, 16-cycle reset count and a one-cycle clear at a RANGE change. 28 sky130_fd_sc_hd cells, simulated in the whole filter as their gate netlist in Icarus (`netlist/ctrl.spice`) between kit-cell buffers |

**Clocking and reset.** EN low clears ctrl, turns the bias off, holds every integrator in
reset and stops clkgen in phase 1. The hold clamps then tie each integrator output to VCM,
because the amplifiers' outputs float with the bias off. Every plate then sits at VCM through
its phase-1 switch or the reset switch, which conducts at any level. After EN rises the bias
starts with the second synchroniser stage, and the amplifiers start against their clamps and in
reset. The clamps open on the eighth counted edge, once each amplifier has settled in reset, and
rst is released on the sixteenth. RANGE takes effect two clock edges after it changes and
switches the bias legs and the anti-alias resistor together, and rst clears the integrators for
that one cycle, so that the ladder restarts from VCM in the new range.

| ctrl output | Asserted | Drives |
|---|---|---|
| bias_en | from the second clock edge after EN rises | bias block, OTA power-down, clkgen |
| hold, holdb | from EN low until the eighth counted edge | the output clamps |
| rst, rstb | from EN low until the sixteenth counted edge, and for the cycle after range_q changes | the reset switches |
| range_q, range_qb | two clock edges after RANGE | wide bias legs, anti-alias range switch |

**Model.** `model/ladder.sv` is the ladder as difference equations in real numbers, one update
a phase. At the end of each integrate phase the charge on the summing node is balanced with the
node at -V/A, which gives each integrator its leak and gain error from the amplifier's DC gain
A, and the step is then shortened by the measured unsettled fraction. The anti-alias RC is
solved exactly between input events, with Cin sharing its charge at the start of each phase 2
and loading the pole through phase 2, so the R fs Cin droop is in the model. Integrator 1 sees
V2 held from the last phase 2, integrator 2 samples V1 and V3 as they stand at the end of
phase 1, and rst clears all three at once. Every capacitor, each amplifier's gain and unsettled
fraction at both ranges, the two resistances and the pole's capacitance are parameters, and
three white charge sources (seeded) can be switched on for noise records. `model/driver.cpp`
runs one tone and writes VOUT at the end of every phase 2.

`magpie/model.py` fills the parameters from four block runs at the run's corner and seed, each
a plain deck in `benches/`: `model_caps.sp` reads the charge that each branch moves into its
summing node (held at VCM by an ammeter) with the switches set for that branch, `model_gain.sp`
the open-loop DC gain of each amplifier biased by the bias block in both ranges,
`model_settle.sp` the first step of each integrator from VCM +- 0.3 V into the branch that
samples it, once at the run's own clock, duty and IREF and once at a clock ten times slower, each held level
sampled 10 ns before its early phase falls and every amplifier biased from a bias block (the
unsettled fraction is the difference of the two),
and `model_aa.sp` the pole's R and C at 10 kHz. The model is then built by Verilator with those
parameters (about 5 s, because the Verilator runtime objects of `make model` are reused) and f3db
found by bisection on fitted tones. With infinite gain and no
pole the model follows the synthesis's z-domain response within 0.002 dB
(`tests/test_model.py`).

**Layout.** Integrator 1, the slice with the most capacitors, is drawn in Magic by
`layout/integ1.tcl` from the kit's own device procedures, and its extracted netlist replaces
`netlist/integ1.spice` in every bench of `signoff/magpie_ladder.toml`. The slice is 108 by
144.9 um (15,646 um2) and is stacked from south to north as follows.

| Part | Contents |
|---|---|
| OTA | input pair as two rows of eight 6/5 fingers, ABBA over BAAB, with a dummy finger at both ends of each row; mirror load MN3 MN4 MN4 MN3 with end dummies; bias row above the pair with the tail next to it; Miller MIM and the small devices in a band below. A p+ ring to vss surrounds it. The n-well is tapped to vdd |
| channel | one met3 track a net, from the pins west to the slice's edge, where each port is labelled. The rst, rstb and p2b tracks hop onto met4 for 3 um beside their pins |
| switch row | fifteen device columns: the ten plate and branch switches, the reset switch and the hold clamp (its pfet in two fingers), with the pfets of the five transmission gates in one n-well and local wiring so that each net leaves on one pin |
| channel | bottom-plate tracks next to the switch row, the plate and sum tracks 2 um above them |
| capacitor array | a 3 x 3 core with Cin's unit in the centre, Ci1's seven units round it (their centroid 1.48 um north of Cin's) and a dummy in the ninth place, the fractions in the outer columns with Ct1 and C21 facing each other, and a ring of 24 dummy units. Every dummy has both plates on vss |

Sign-off runs no antenna rules. Magic's own check was run headless on the extracted slice of
revision 1684874, outside CI (`extract all`, then `antennacheck debug` and `antennacheck`), and
reports no violation. It was run again in the same way on the layout of revision 5572f95 (the
lvt amplifier and the 0.7 pF Miller capacitor), with no violation. Without the met4 hops, the rst, rstb and p2b tracks put 38 to 75 um of met3
on one small gate each, which gave met3 ratios of 316, 433 and 407 against the kit's 400. With
them the worst met3 ratio is 235 (p1e, on xplate_sum). Two checks are not run on the slice at
all: metal density (no fill is drawn, the KLayout deck that sign-off runs has no density rules,
and neither the kit's met_min_ca_density deck nor Magic's density style is run), and capacitor
mismatch (the slice rows run at the nominal model, and the kit's MIM
mismatch of 2.8% over the square root of the area gives about 0.4% sigma on Cin/Ct1).

The plot is `layout/integ1.png`, written by `make layout-png`. `signoff/integ1.toml` (kind
analog, with the project's own limits) judges the slice alone: zero DRC errors in the kit's
KLayout deck and in Magic, an LVS match, and two rows from `benches/slice.sp`, which runs two
extracted slices from a DC input of VCM +- 0.15 V, so that switch charge and offset cancel in
their difference. The first transfer after reset gives Cin/(Ci1 + Ct1), and the settled output
gives Cin/Ct1. Each is held within 0.5 % of the synthesis. The planted fault
`tests/faults/ci1_unit_floating.patch` leaves two of Ci1's units with their top plates
unstrapped, and LVS fails on it.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| slice_transfer | <= 0.5 % | 0.204 | 0.179 | 0.230 |
| slice_settled | <= 0.5 % | 0.0274 | 0.0289 | 0.0364 |

The figures are from the CI run of revision 9c80f2d, on the extracted netlist. The first transfer
reads low and the settled gain high by them, while the schematic reads 0.0046 % and 0.0238 % at
tt (`signoff sim signoff/integ1.toml slice --corner tt --schematic`, revision 3084ed3). The extraction (`make wirecap`, run at revision a38fbb6) gives the wiring capacitance below,
against the wire loads that the schematic netlist carried before the slice was drawn. Magic
adds to every MIM a top-plate fringe of about 0.19 fF per um of perimeter, on top of the kit
model's own perimeter term. That fringe is 5.3 % of each of Cin, Ct1 and Ci1 (Cin's bottom
plate is widened by 0.6 um to make it so, see doc/failures.rst), so it moves the ratios by less
than 0.05 %. The remaining -0.2 % of the first transfer comes from 1.2 fF between the plate
node and V1 and 0.7 fF between the amplifier's gate and V1, both in parallel with Ci1.

| Net | Estimated (fF) | Extracted (fF) | To vss (fF) | Across its own MIMs (fF) | To other nets (fF) |
|---|---|---|---|---|---|
| sum | 8 | 69.3 | 17.4 | 47.8 | 4.1 |
| plate | 12 | 47.3 | 14.4 | 27.8 | 5.1 |
| v1 | 15 | 173.7 | 47.7 | 86.2 | 39.7 |
| in_bot | 4 | 38.8 | 17.3 | 11.5 | 9.9 |
| t1_bot | 4 | 25.7 | 8.5 | 8.4 | 8.9 |
| f21_bot | 4 | 22.1 | 7.8 | 7.9 | 6.4 |

The summing node also carries 50.8 fF on the amplifier's gate (port inn), mostly the input
pair's gate wiring over the n-well (24.6 fF to vdd), and the OTA's first-stage output carries
35 fF of wiring. Against the schematic-only CI run of revision 1fcc190, the extracted slice
moved the whole filter's figures as follows (revision 3af2efa, same corners).

| Row, corner | Schematic, 1fcc190 | Extracted slice, 3af2efa |
|---|---|---|
| gain_narrow, tt | -0.154 dB | -0.147 dB |
| atten_narrow, tt | 31.5 dB | 31.6 dB |
| edge_wide, ss_cold | -3.22 dB | -3.26 dB |
| thd_narrow, ff_hot | 0.024 % | 0.033 % |
| ugf_narrow, ss_cold | 641 kHz | 591 kHz |
| ugf_wide, tt | 2217 kHz | 2053 kHz |
| ota_gm, ff_hot | 12.8 dB | 15.0 dB |
| noise_narrow, ff_hot | 330 uVrms | 324 uVrms |
| offset, worst of ten seeds | 8.78 mV | 6.61 mV |
| range_kick, ff_hot | 43.4 mV | 50.2 mV with RSLOW at 400 k (revision 9c97a16), 47.6 mV at 450 k |

In the pm bench at tt, integrator 1 is now the slowest loop (642 kHz narrow, against 735 to 770 kHz
for integrators 2 and 3, CI run of 9c80f2d), because the extra capacitance on its summing node lowers the
feedback factor. The offset is over the same ten seeds, but the drawn pair and mirror are
separate fingers with their own mismatch draws. The RANGE rows and the mode rows also changed
with RSLOW (see doc/failures.rst). The fit residuals moved by up to 3.5 dB and are all at
least 52.8 dB against their 40 dB rows. Every other row moved by less than 0.1 dB, 0.2 uW,
0.001 mV or 0.0001 uA.

**Control logic.** `flow/run.sh` runs `rtl/ctrl.sv` through the stock OpenROAD-flow-scripts
on sky130hd (`flow/ctrl.mk`, `flow/ctrl.sdc`), from Yosys read_slang to detailed route on a
40 um core, repairing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners. It then times the routed layout with OpenSTA, one corner at a time, with the flow's
extracted parasitics and a 5 % derate against the 512 kHz clock, and counts the detailed-route
violations. EN and RANGE are false paths, because both pass two-flop synchronisers. The flow's
own `make lvs` fails as installed, so it is not run.

## Benches

Whole-filter benches (`benches/tone_*`, `edge_*`, `startup`, `offset`) include
`benches/fixture.spice`, which feeds VIN, VCM and CLK through 1 kOhm with 1 ns edges, sinks
IREF from the supply that is measured, and loads VOUT with 2 pF of MIM (two 1 pF units), the
datasheet's largest load. IREF is the parameter `iref` (1 uA), so that a run can take another
with `--at iref=1.2e-6`. The filter, its supply
and its load sit in `benches/core.spice`, which the benches that drive EN, RANGE or the clock
their own way (`stop`, `shutdown`, `mode`) include directly. VOUT is sampled once a clock, 50 ns
before the end of phase 2, and fitted at the known tone by least squares (`magpie/post.py`).
Each tone bench also prints the rms residual of its fit in dB below 0.4 V peak, which an
oscillation would raise. A record that ends before the deck's stop time fails, and a fit needs
at least one whole tone period. Power is the mean supply current over whole clock periods of the
same run. Under the trapezoidal rule that current rings from step to step between clock edges.
A tone_narrow run at tt with `.option method=gear`, where the current is flat at 8.6 to 8.9 uA,
gave 15.94 uW against 15.96 uW (on the design before the OTA was resized), so the decks keep the trapezoidal rule, which runs in half the
time.

Every whole-filter run also saves clk, EN, RANGE, bias_en, hold, rst and range_q.
`magpie/sequence.py` replays `rtl/ctrl.sv` on the run's own EN and RANGE levels at its own clock
edges and prints `sequence_errors`, the number of output changes that are missing, extra or more
than 100 ns after their cause, and `reset_edges`, the clock edges from bias_en rising to rst
falling (16). startup and edge_wide also print `enable_excursion_mv`, the largest distance of
VOUT from VCM, in the raw record rather than its samples, from EN rising until rst falls
(`python3 -m magpie.post enable`).

`stop` runs both ranges in one transient, because ngspice cannot restart the logic's d_cosim after a
reset: 128 narrow cycles, EN low while the clock, RANGE and the tone change, then 128 wide cycles.
`shutdown` holds EN low from power-up, raises it with a tone running and drops it again, and prints
the supply current of the analog blocks with EN low as shutdown_current. IREF is excluded (it has an
ammeter in its pin), and so is ctrl, whose clocked flip-flops run as logic in Icarus and draw no
supply current there. It also prints the worst distance from VCM of every integrator output, summing
node and shared plate, and whether the phases are parked. `mode` runs a 4 kHz tone at 0.4 V peak,
switches RANGE and the clock (through a kit mux) from narrow to wide and back, then drops EN for
five cycles. `magpie/recovery.py` fits the settled tone at the end of each stretch and prints the
clock cycles until VOUT stays within 1% of it after each change, the largest sampled distance from
it after a RANGE change, and the largest distance of VOUT from VCM over the whole run. The mode
bench runs at every corner.

The pm bench freezes the clock in each of four states (phase 1, phase 2, and each of them in
reset), breaks each integrator's loop at its amplifier's gate and measures the loop gain by
Middlebrook's double injection (`magpie/stability.py`). Integrators 1 and 3 integrate in phase 1
and integrator 2 in phase 2; the others hold.

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in transient. `benches/noise.sp` freezes the clock in each phase and runs .noise from
1 Hz to 10 GHz. `magpie/noise.py` counts the noise where the ladder samples it. Each integrator
keeps the noise across its Ci at the end of its integrate phase, and its plate brings kT/C from
the other phase. c12 and c23 also take the noise of the integrator output that they sample, and
VOUT is read while integrator 3 holds. These parts are taken above fs/2 and fold white into the
band. The amplifiers' noise below 3.4 kHz goes to VOUT through the ladder's noise gain (2.45,
1.23 and 1.22 at DC for amplifiers 1 to 3). The estimate leaves out:

- the correlation between parts driven by one amplifier,
- the plate switch shared by c12 or c23 and the rest of its plate,
- the plates' wire and junction capacitance in kT/C,
- charge injection, feedthrough and the switches' noise during edges,
- noise below 1 Hz, which counts as offset,
- the wide range and mismatch,
- VCM and supply noise from outside the IP.

Most of the estimate is the amplifiers' wideband noise kept across each Ci. The table gives each
device's share of the noise of v(v2, sum2) from 64 kHz to 10 GHz at tt in the narrow range
(.noise on the frozen ladder with integrator 1 extracted, a scratch deck outside the project),
at revision 427b3e0 and at revision 696e0e7, where every nfet of the amplifier's signal path and
bias was made lvt, whose channel noise per gm in the kit's models is 1.55 against 1.9 times
4kT gm. The noise bench (`signoff sim`, extracted slice) then read 254.4, 210.2 and 314.9 uVrms
at tt, ss_cold and ff_hot, against 265.7, 222.5 and 321.9 at 427b3e0. The smaller Miller capacitor chosen
later for the envelope's crossover raised it again (the Results table gives the CI figures).
doc/failures.rst records the three attempts and why the stretch row stays missed.

| Part | Before | After |
|---|---|---|
| mirror load MN3, MN4 | 43.6 % | 40.8 % |
| second stage MN6 | 14.2 % | 11.6 % |
| nulling device MNZ | 13.6 % | 15.6 % |
| input pair | 11.2 % | 13.0 % |
| MP7 | 3.9 % | 4.2 % |
| tail MPT | 3.4 % | 4.1 % |
| MPD, MPB, MNB1, MNB2 | 1.4 % | 1.5 % |
| integrator 2's switches | 0.6 % | 0.7 % |
| outside integrator 2 (bias leg MB2 about 4 %) | 8.2 % | 8.6 % |
| total, rms | 138.8 uV | 133.6 uV |

The model gives a second estimate (doc/records.rst). Seeded white charge at each summing node,
sized from the same .noise spectra and kT/C, gives 263 uVrms at tt over four seeds, against
260 uVrms for the same parts of the .noise estimate. The model leaves out the held VOUT's noise
and the anti-alias resistor, and it treats the amplifiers' slow noise as white. The noise_narrow
row therefore uses the .noise estimate, which counts every part and is the estimate that the
specification names. The two agree within 1 %, which checks the folding and the ladder charge
gains that the .noise estimate relies on.

The model bench (`python3 -m magpie.model figures`, a command bench) runs the four block decks
and the model in its own folder and prints f3db_narrow_khz and f3db_wide_khz. The stop bench's
post step records its two attenuations, makes the same block runs in its own folder with its
own corner and seed (the header of its deck and its cells), and prints agree_narrow_db and
agree_wide_db, the absolute difference between the model's attenuation at 4 fedge and its own.
A 3% shift of the corner moves the attenuation at 4 fedge by only 0.76 dB, so the model is also
held where the response is steep. The post steps of tone_narrow, tone_wide, edge_narrow and
edge_wide make the same block runs and print the model's gain at their own tone and clock minus
their own fitted gain (`python3 -m magpie.model gain`), which four rows hold within 0.1 dB at
every corner. The planted fault `tests/faults/model_ct1_as_ct3.patch` gives integrator 1's
termination the value of CT3, 5.9 % smaller than CT1 at tt, which moves the model's corner up
1.9 % and stays inside both f3db windows, while model_edge_narrow reads 0.29 to 0.39 dB over
the three corners.
The planted fault `tests/faults/c23_whole_units.patch` wires integrator 3's C23 as two whole
units instead of its 2.22-unit array, which moves the model's narrow corner to 4.42 kHz at tt
(the row fails below 4.578 kHz).

The control logic has two benches of its own. The reset test (`benches/reset.sh`) starts ctrl in
Icarus with every register and EN unknown, takes EN low with the clock running and then starts
the filter, once on the RTL and once on the gate netlist of `make ctrl`. It counts the outputs
still unknown with EN low and 20 edges after EN rises. The flow runs the same test on its routed
netlist (`6_final.v`, with the kit's cell models), which the whole-filter benches never
simulate, and prints routed_unknown_outputs for the flow_reset row. The logic bench
(`benches/logic.sh`) builds `rtl/ctrl.sv` and the ladder model under Verilator. It checks that
bias_en rises two edges after EN, hold falls on the 8th and rst on the 16th edge after bias_en,
range_q follows RANGE two edges later and rst is high for the one cycle after range_q changes,
and every output clears at once when EN falls, even with the clock stopped. It also checks that
VOUT is exactly VCM while rst is high and moves within 8 edges of the release. It runs start-ups
at 128 and 512 kHz, EN dropped after each edge of the count, RANGE changed at four places in
every cycle of the count, and EN low with the clock stopped. The planted fault
`tests/faults/ctrl_count_short.patch` releases rst one edge early, and the logic bench counts
616 failed checks on it.

### Operating envelope

The filter is specified over an envelope around its nominal points: the clock from 0.8 to 1.2
times 128 or 512 kHz, CLK duty from 45 to 55%, IREF from 0.8 to 1.2 uA, and 2 pF on VOUT. The
whole-filter decks take the parameters `clock` (a share of the range's nominal clock) and `duty`
(CLK's high share), and scale the tone, the stop time and the step limit with the clock, so each
record holds the same clock cycles and sits at the same place in the response. The stop time is
given on a `.tran` card, because a control-block variable keeps only six digits. Their post steps
are given the nominal clock's figures with `--clock ${SIGNOFF_CLOCK:-1} --duty ${SIGNOFF_DUTY:-0.5}`
and rescale them, with VOUT still sampled 50 ns before CLK rises. The model's block runs take
clock, duty and IREF from the same sign-off parameters (`magpie.model.operating_point`), so its
settling fraction is taken at the run's own clock.

In CI the envelope's ends are short benches at every corner: pm at 0.8 and 1.2 uA in both ranges
(ugf_narrow_top and ugf_wide_top hold the crossover at 0.8 uA to 2.86 and 3.01 times the top
clocks, 440 kHz and 1.85 MHz, and four rows hold the margins), clkgen at 614 kHz with 45, 50 and
55% duty, alias at 0.8 times the clock (8 dB at fs - fedge) and at 1.2 times (R fs Cin at most
0.011), and the model's -3 dB frequency at 1.2 times the clock with its settling taken there at
45% duty and 0.8 uA. `make envelope` runs the tone and edge benches of both ranges at all eight
corners of the envelope at ss_cold and ff_hot with their sign-off rows, from
`envelope/envelope.toml`, and writes doc/envelope.rst.

### Datasheet figures

`envelope/datasheet.toml` holds the benches behind the datasheet's requirements table. It is kept
out of signoff/, so CI does not run it, and every row has a loose bound so that it records the
figure and gates nothing. Its corners, library and cells are those of sign-off, so integrator 1
is its extracted layout.

| Bench | Run | Figures |
|---|---|---|
| charge_narrow, charge_wide | whole filter, 0.4 V peak at 1 kHz (narrow) or 4.08 kHz (wide), 160 cycles | largest and mean magnitude of the charge from VIN and from VCM in the half period after each CLK edge (pC), VCM's mean current (uA) |
| psrr_narrow | whole filter, VIN at VCM, 20 mV peak at 1 kHz on VDD alone, 224 cycles | psrr_db, the supply tone over the same tone on VOUT |
| tone_narrow_edges | tone_narrow with 20 ns CLK edges, tt only | gain_db, power_uw |
| input_levels | a 100 us ramp from 0 to VDD into ctrl's three input buffers and clkgen's gated input stage | threshold of each input in V and in % of VDD |
| model_delay | the model from block runs at the corner | group delay at 0.05 fedge, its largest value and its spread from 0.05 to 1.0 fedge, in each range |

The charge of each edge is the source's current integrated over the half period that follows the
edge, from the 32nd cycle on, so the reset count is over. PSRR and the gain are read from VOUT
sampled as in the tone benches. The group delay at each tone comes from the phase difference of
two tones 0.01 fedge to either side of it, with VOUT taken at the end of phase 2 and the input at
the same instant. The model's table of delays is written to `group_delay.txt` in its run folder.

### Run time

Each run below is one ngspice process (or, for model, flow, logic and reset, one command) on one
core, timed from its files in the CI run of revision 5572f95, where sign-off ran eight at a time
on the machine's 8 cores. Nothing else ran on the machine during that run but a few seconds of
other work (reading files), and its load average was 1.4 when it started, falling from a run that
had just ended. The post column is the measurement step after a deck: for the tone, edge and stop
benches it is almost all the model's block runs and build in the bench's own folder. A
whole-filter record is 224 clock cycles (stop has two of 128 in one transient, startup one of 154,
mode 304 narrow-equivalent cycles). A model run is 32 to 40 s, most of it the settling deck.

The whole CI run took 21 minutes of wall time: the build, the tests and the slice's own
configuration (`signoff/integ1.toml`) 2.0, the rows of `signoff/magpie_ladder.toml` 10.4, and its
planted faults 8.8. The faults run side by side, and the C23 fault's 30 model runs set their
length. The rows took 4,419 core-seconds, of which the model bench (33 runs, three of them at the
top clock) 1,186, the post steps 622, tone_wide (six runs, three at 1.2 uA) 567 and the mode bench
at three corners 373. The envelope's short benches at 0.8 and 1.2 uA, 614 kHz and the lowest and
highest clocks added about 750 core-seconds against the CI run of revision c8c2c6b (25 minutes,
4,910 core-seconds), whose whole-filter runs were each 14 to 57% longer on the same machine. The
cause of that difference was not isolated.

| Bench | Runs | Seconds a run, least to most | Post step, seconds |
|---|---|---|---|
| mode | 3 | 115 to 133 | 1 or less |
| stop | 3 | 85 to 94 | 33 to 37 |
| edge_narrow | 3 | 68 to 73 | 32 to 36 |
| slice | 3 | 71 to 74 | 1 or less |
| flow | 1 | 65 | |
| tone_narrow | 3 | 64 to 65 | 30 to 34 |
| edge_wide | 3 | 64 | 33 to 37 |
| tone_wide | 6 | 59 to 65 | 30 to 35 |
| startup | 3 | 45 to 48 | 1 |
| model | 33 | 32 to 40 | |
| offset | 10 | 35 to 39 | 1 or less |
| clkgen | 12 | 20 to 25 | |
| shutdown | 3 | 12 | 1 or less |
| pm, logic, range_step, ota_step, noise | 1 to 18 each | 3 to 6 | 1 or less |
| ota_ac, bias_dc, alias, ota_offset, switch_ron, reset | 1 to 10 each | 1 or less | |

What the blocks cost: tone_narrow at tt (its deck alone, without the post step) took 76.9 s at
revision c598250 (1 pF on VOUT, one switch-size clamp on each output, the standard-threshold
range switch) and 79.9 s at revision 2afedfc (2 pF, five sw_hold clamps, ota_out, the lvt range
switch), both with the extracted slice, and 71.1 s at 2afedfc with integrator 1's schematic in
place of its extracted layout (`--schematic`). The three ran at the same time on the otherwise
idle machine. The drawn slice thus costs about 12 % of a whole-filter run, and this design's
additions about 4 %. The architecture gives 12 minutes for a whole CI run on an idle machine
before these changes. The increase to 21 to 25 minutes comes from the model post steps of the four
tone and edge benches (12 runs of about 45 s), the settling deck's slow-clock runs (about 20 s in
each of the 60 model runs of the rows and the C23 fault), the mode bench at two more
corners, and the model fault.

## Folders

| Folder | Contents |
|---|---|
| cells | xschem leaf cells |
| netlist | SPICE integrators and the top level |
| rtl | ctrl and its Yosys script |
| layout | the Magic script of integrator 1, its plot and the plot's generator |
| magpie | ladder synthesis, measurement, stability and noise code, the model's block runs and records, gate netlist writer |
| benches | ngspice testbenches, and the logic's Icarus and Verilator benches |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | unit tests, with the inputs they use in tests/cases and the planted faults in tests/faults |
| crossings | the configuration of the crossings run, kept out of signoff/ so that CI does not run it |
| envelope | the configurations of the whole filter at the envelope's corners (`envelope.toml`) and of the datasheet's measured figures (`datasheet.toml`), kept out of signoff/ for the same reason |
| model | the ladder's real-number model and its tone driver |
| flow | the OpenROAD flow script of ctrl, its design configuration and SDC |
| doc | datasheet, its plots and their script, model records, crossings, design review and failure notes |
