magpie-ladder datasheet
=======================

magpie-ladder is a third-order, 0.1 dB ripple Chebyshev lowpass for one I or Q path of a
narrowband receiver baseband, on SKY130 at 1.8 V. It is a switched-capacitor leapfrog of three
integrators with LDI clocking, so its response is set by capacitor ratios and the clock. The ripple
edge is the clock divided by 37.65. In the narrow range the filter runs from a 128 kHz clock and
the ripple edge is 3.4 kHz. In the wide range it runs from 512 kHz, the edge is 13.6 kHz and the
amplifiers get four times the bias. A passive RC pole in front of the ladder limits aliasing.

::

     RANGE  EN      CLK
       |    |        |
     +-v----v-+  +---v----+
     |  ctrl  |->| clkgen |--> two non-overlapping phases
     +--+---+-+  +--------+
        |   |
        |   +------------------> bias enable, integrator reset
   IREF +--> bias ==> x1 or x4 --> OTAs
        |
   VIN ----> RC pole --> integ1 --> integ2 --> integ3 ----> VOUT
                           ^           |  ^        |
                           +-----------+  +--------+
   VCM ----> switch returns and OTA inputs (2 pF inside)

Integrator 1 is the drawn slice. Integrators 2 and 3, the bias, the clock generator and the
anti-alias pole are xschem schematics, and ctrl is synthesised to sky130_fd_sc_hd cells.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 48 30

   * - Pin
     - Direction
     - Function
     - Level
   * - vin
     - analog in
     - signal input, single-ended about VCM
     - VCM +- 0.4 V peak at full scale
   * - vout
     - analog out
     - output of integrator 3, held through phase 2. Valid from 21 ns after clk falls until clk
       rises, best late in that phase
     - VCM +- 0.4 V peak, up to 2 pF load
   * - vcm
     - analog in
     - common-mode reference for every switch return and OTA input
     - VDD/2
   * - iref
     - analog in
     - bias reference current, flowing into the pin
     - 0.8 to 1.2 uA
   * - clk
     - digital in
     - sampling clock, 45 to 55% duty
     - 0 / VDD
   * - range
     - digital in
     - 0 selects the narrow range, 1 the wide range. Sampled on clk
     - 0 / VDD
   * - en
     - digital in
     - 1 runs the filter, 0 shuts it down
     - 0 / VDD
   * - vdd
     - supply
     - one supply for the analog blocks and the logic
     - 1.71 to 1.89 V
   * - vss
     - ground
     -
     - 0 V

Operating conditions
--------------------

The filter is specified over the envelope below. Every binding row holds inside it, at each of
the three corners for the short testbenches in CI (amplifier margins and crossover at 0.8 and
1.2 uA, the clock generator at 45 and 55% duty and 614 kHz, the anti-alias pole at the lowest and
highest clock, the model's -3 dB frequency at the highest clock) and at ss_cold and ff_hot for the
whole filter at every corner of the envelope (doc/envelope.rst). Supply power is given at the
nominal clock and 1 uA. The testbenches drive CLK, EN and RANGE through 1 kOhm with 1 ns edges,
and VIN and VCM through 1 kOhm.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage (VDD)
     - 1.71
     - 1.8
     - 1.89
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Clock, narrow range (RANGE = 0)
     - 102.4
     - 128
     - 153.6
     - kHz
   * - Clock, wide range (RANGE = 1)
     - 409.6
     - 512
     - 614.4
     - kHz
   * - Clock duty (share of the period with CLK high)
     - 45
     - 50
     - 55
     - %
   * - Reference current into IREF
     - 0.8
     - 1
     - 1.2
     - uA
   * - VCM, from a source of 1 kOhm
     -
     - VDD/2
     -
     - V
   * - Load capacitance on VOUT, a switched load connected as given under Output
     -
     -
     - 2
     - pF
   * - Source impedance at VIN
     -
     - 1
     - 1
     - kOhm
   * - EN at power-up
     - low until VDD is in range
     -
     -
     -

What the filter asks of the system is measured in the testbenches of ``make datasheet-figures``
(``envelope/datasheet.toml``, outside CI) at the three corners, with integrator 1 extracted, at
revision f3894a3. Min and max are the least and greatest of tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 30 26 8 8 8 8

   * - Requirement
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
   * - Charge from VIN in a half period, largest
     - narrow, 0.4 V peak at 1 kHz
     - 0.221
     - 0.248
     - 0.277
     - pC
   * - Charge from VIN in a half period, mean
     - narrow, 0.4 V peak at 1 kHz
     - 0.137
     - 0.154
     - 0.173
     - pC
   * - Charge from VIN in a half period, largest
     - wide, 0.4 V peak at 4.08 kHz
     - 0.225
     - 0.253
     - 0.282
     - pC
   * - Charge from VCM at a clock edge, largest
     - narrow, 0.4 V peak at 1 kHz
     - 0.197
     - 0.221
     - 0.249
     - pC
   * - Charge from VCM at a clock edge, mean
     - narrow
     - 0.117
     - 0.132
     - 0.149
     - pC
   * - Charge from VCM at a clock edge, largest
     - wide, 0.4 V peak at 4.08 kHz
     - 0.198
     - 0.224
     - 0.250
     - pC
   * - Mean current into VCM
     - wide
     - 0.0040
     - 0.0040
     - 0.0041
     - uA
   * - Input threshold of CLK, EN and RANGE
     - ctrl's input buffers
     - 0.735
     - 0.804
     - 0.862
     - V
   * - Input threshold of CLK
     - clkgen's input stage
     - 0.827
     - 0.858
     - 0.878
     - V
   * - CLK edge time used in the testbenches
     - through 1 kOhm
     - 
     - 1
     - 
     - ns
   * - Passband gain with 20 ns CLK edges
     - narrow, 1 kHz, tt only
     - 
     - -0.111
     - 
     - dB
   * - Supply rejection (PSRR)
     - narrow, 20 mV peak at 1 kHz on VDD
     - 12.2
     - 12.9
     - 13.5
     - dB
   * - Group delay at 0.05 fedge
     - narrow
     - 83.7
     - 84.8
     - 86.0
     - us
   * - Group delay, largest in the passband
     - narrow
     - 118.4
     - 119.4
     - 120.5
     - us
   * - Group delay at 0.05 fedge
     - wide
     - 20.9
     - 21.2
     - 21.5
     - us
   * - Group delay, largest in the passband
     - wide
     - 29.6
     - 29.9
     - 30.2
     - us

The charge from VIN is the source current integrated over each half period. With the 24 pF
anti-alias capacitor in front of the ladder it is mostly the tone's own current into that
capacitor, so a driver sees a 29 or 114 kHz RC load rather than the switched branches. The
charge from VCM comes in a burst after each clock edge, as the plates return to it. VCM's mean
current is under 0.21 nA in the narrow range and a steady 4 nA sink in the wide range. The input
thresholds lie at 43 to 49% of VDD at every corner, so CLK, EN and RANGE must be driven from rail
to rail by the SoC's logic (VIL at most 0.3 VDD and VIH at least 0.7 VDD leave at least 0.2 V of
margin). The passband gain and power with 20 ns CLK edges are those of 1 ns edges within
0.01 dB and 0.01 uW. Clock jitter was not simulated. Sampled at the worst in-band slope (0.4 V
peak at 13.6 kHz), 1 ns rms of jitter gives at most 34 uV rms, 81 dB below full scale.
Supply rejection is VDD's tone over the same tone on VOUT, with VCM's source kept clean as the
SoC's reference would be. It is poor, and it falls 6 dB an octave, because the input pairs sit in
an n-well on VDD and their 0.34 pF from gate to body puts the change of VDD onto each summing node
every cycle. VDD must therefore be quiet in and near the band, for example from its own LDO.
Moving the wells to the pairs' tails gave 45 to 47 dB but broke the RANGE-step and distortion
rows, so it was not kept (doc/failures.rst). The group delay is the model's, from the phase of
tone pairs at each frequency from 0.05 to 1.0 fedge, and it varies by 35.0 us (narrow) and
8.75 us (wide) over the passband.

Electrical characteristics
--------------------------

Typ is the tt corner (1.8 V, 27 C). Min and max are the least and greatest of tt, ss_cold (ss,
1.71 V, -20 C, high R and C) and ff_hot (ff, 1.89 V, 85 C, low R and C), so a max can come from
either end. Limits are the specification's, except those of the alias and shutdown rows and those
marked (project), which are the project's own. The view says what was simulated. "Extracted slice" means integrator 1 as
its extracted layout and every other block as its schematic, with junction areas and estimated
wire loads. "Schematic" is a block testbench without integrator 1. "Model" is the real-number
model of the ladder under Verilator, with its parameters from block simulations at the same corner
and seed.

Every figure comes from the CI run of revision 5572f95, with 2 pF on VOUT in every testbench.

.. list-table::
   :header-rows: 1
   :widths: 26 20 8 8 8 8 10 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - View
   * - Passband gain
     - narrow, 1 kHz
     - -0.130
     - -0.112
     - -0.093
     - dB
     - +-0.5
     - extracted slice
   * - Passband gain
     - wide, 4.08 kHz
     - -0.133
     - -0.113
     - -0.093
     - dB
     - +-0.5
     - extracted slice
   * - Gain at 1.389 fedge
     - narrow, 4.72 kHz
     - -3.24
     - -3.18
     - -3.13
     - dB
     - -3.6 to -2.4 (tt)
     - extracted slice
   * - Gain at 1.389 fedge
     - wide, 18.89 kHz
     - -3.25
     - -3.19
     - -3.14
     - dB
     - -3.6 to -2.4
     - extracted slice
   * - -3 dB frequency
     - narrow, 10 mismatch samples a corner
     - 4.650
     - 4.671
     - 4.687
     - kHz
     - 4.5784 to 4.8616
     - model
   * - -3 dB frequency
     - wide, 10 mismatch samples a corner
     - 18.60
     - 18.69
     - 18.75
     - kHz
     - 18.333 to 19.467
     - model
   * - Attenuation at 4 fedge
     - narrow, 13.6 kHz
     - 31.56
     - 31.87
     - 32.25
     - dB
     - >= 28
     - extracted slice
   * - Attenuation at 4 fedge
     - wide, 54.4 kHz
     - 31.55
     - 31.85
     - 32.24
     - dB
     - >= 28
     - extracted slice
   * - Model against transistors at 4 fedge
     - narrow, 13.6 kHz
     - 0.001
     - 0.001
     - 0.013
     - dB
     - <= 1
     - model and extracted slice
   * - Model against transistors at 4 fedge
     - wide, 54.4 kHz
     - 0.030
     - 0.035
     - 0.035
     - dB
     - <= 1
     - model and extracted slice
   * - Model less transistors, gain
     - narrow, 1 kHz
     - -0.030
     - -0.024
     - -0.019
     - dB
     - +-0.1 (project)
     - model and extracted slice
   * - Model less transistors, gain
     - narrow, 4.72 kHz
     - -0.027
     - -0.022
     - -0.021
     - dB
     - +-0.1 (project)
     - model and extracted slice
   * - Model less transistors, gain
     - wide, 4.08 kHz
     - -0.031
     - -0.024
     - -0.017
     - dB
     - +-0.1 (project)
     - model and extracted slice
   * - Model less transistors, gain
     - wide, 18.89 kHz
     - -0.024
     - -0.019
     - -0.019
     - dB
     - +-0.1 (project)
     - model and extracted slice
   * - Attenuation of the RC pole at fs - fedge
     - narrow, 124.6 kHz
     - 11.25
     - 13.03
     - 14.63
     - dB
     - >= 8
     - schematic
   * - Attenuation of the RC pole at fs - fedge
     - wide, 498.4 kHz
     - 11.35
     - 13.13
     - 14.77
     - dB
     - >= 8
     - schematic
   * - Attenuation of the RC pole at fs - fedge
     - narrow, lowest clock, 99.7 kHz
     - 9.49
     - 11.21
     - 12.78
     - dB
     - >= 8 (project)
     - schematic
   * - Attenuation of the RC pole at fs - fedge
     - wide, lowest clock, 398.7 kHz
     - 9.59
     - 11.31
     - 12.91
     - dB
     - >= 8 (project)
     - schematic
   * - THD
     - narrow, 1 kHz, 0.4 V peak out
     - 0.025
     - 0.025
     - 0.051
     - %
     - <= 0.5
     - extracted slice
   * - THD
     - wide, 4.08 kHz, 0.4 V peak out
     - 0.026
     - 0.030
     - 0.070
     - %
     - <= 0.1 (project)
     - extracted slice
   * - Output noise to 3.4 kHz
     - narrow, estimate from .noise
     - 214
     - 260
     - 324
     - uVrms
     - <= 250 (stretch, missed)
     - extracted slice
   * - Output offset
     - wide, zero input, worst of 10 seeds
     -
     - 8.19
     -
     - mV
     - <= 20 (stretch)
     - extracted slice, tt only
   * - Supply power, IREF included
     - narrow, 1 kHz tone
     - 15.54
     - 17.29
     - 19.80
     - uW
     - <= 24 (tt)
     - extracted slice
   * - Supply power, IREF included
     - wide, 4.08 kHz tone
     - 55.81
     - 61.28
     - 67.23
     - uW
     - <= 80 (tt)
     - extracted slice
   * - Shutdown current of the analog blocks, IREF and ctrl excluded
     - EN low, clock running
     - 0.0009
     - 0.0032
     - 0.3830
     - uA
     - <= 1
     - extracted slice
   * - Start-up time
     - EN rising to within 25 mV, 0.2 V input step, narrow
     - 252
     - 252
     - 252
     - us
     - <= 1000
     - extracted slice
   * - VOUT from VCM while the bias starts
     - EN rising to rst falling, narrow
     - 5.2
     - 6.3
     - 6.4
     - mV
     - <= 20 (project)
     - extracted slice
   * - VOUT from VCM while the bias starts
     - EN rising to rst falling, wide
     - 5.8
     - 7.3
     - 12.1
     - mV
     - <= 20 (project)
     - extracted slice
   * - OTA phase margin, integrate phase
     - worst loop, both ranges, 2 pF on VOUT
     - 74.3
     - 79.2
     - 84.8
     - deg
     - >= 60
     - extracted slice
   * - Loop crossover at 0.8 uA
     - lowest loop, narrow range
     - 550
     - 603
     - 648
     - kHz
     - >= 440 (project)
     - extracted slice
   * - Loop crossover at 0.8 uA
     - lowest loop, wide range
     - 1943
     - 2005
     - 2015
     - kHz
     - >= 1850 (project)
     - extracted slice

The gains at 4.72 kHz at ss_cold and ff_hot come from the edge_narrow testbench of the same run,
whose binding row holds only tt. The supply power at ss_cold and ff_hot comes from the tone
testbenches of the same run, whose rows hold only tt. Gains are the least-squares fit of VOUT,
sampled once a clock at the end of phase 2, at the known tone. Power is the mean supply current
over whole clock periods times VDD.

The typical -3 dB frequency is the middle of the ten tt samples (4.666 to 4.674 kHz narrow,
18.66 to 18.70 kHz wide), and min and max are over all thirty. The corner sits about 1 % below
the ladder's own 4.72 kHz, mostly from the anti-alias pole and the R fs Cin droop, which the
model carries. The agreement at 4 fedge is the absolute difference between
the model's attenuation and the stop testbench's at the same corner, with the model's parameters
from block runs that the stop testbench makes in its own folder. The gain rows below it are the
model's gain less the transistors' at the tone and clock of each tone and edge testbench, with the
model built in that testbench's own folder in the same way.

The noise figure is an estimate, because ngspice has no periodic noise analysis. The .noise run
of each clock phase is folded where the ladder samples it, and it misses the 250 uVrms stretch
row at tt and ff_hot.

Typical curves
--------------

.. figure:: response.png
   :width: 640

   Frequency response in both ranges. The lines are the model's sweeps at tt and the markers the
   transistor runs at every corner (passband tones, 1.389 fedge and 4 fedge). The
   grey band is the +-0.5 dB passband limit.

.. figure:: spectrum_1k.png
   :width: 640

   VOUT spectrum with a 1 kHz tone at 0.4 V peak in the narrow range, from the model at tt. The
   model adds the noise estimate of the noise testbench to each integrator as a random charge
   once a clock. It has no distortion, so the harmonics of the transistors (the THD rows
   above) do not show. The dashed line is the ripple edge.

.. figure:: supply_current.png
   :width: 640

   Supply current at every corner, the supply power of the tone testbenches divided by the
   corner's VDD. It includes the 1 uA of IREF.

Every plot names its source and its run at the bottom. The plots are written by ``doc/plots.py``
from the values of a CI run and from the model's records in ``build/records``. The model curves
shown here come from ``make records`` at tt at revision 0e9610e (doc/records.rst), and the
transistor points and currents from the CI run of revision 09c5198 (``make plots``). Neither was
made again for the designs since (2 pF on VOUT, output clamps, lvt anti-alias switch, ota_out,
then the anti-alias pole of 24 pF, the lvt amplifier and the 0.7 pF Miller capacitor of revision
5572f95), whose figures are those of the table above. Against the CI run of revision 9c80f2d,
the passband gains of 5572f95 are up to 0.05 dB higher (the pole's smaller R fs Cin droop), the
edge gains within 0.01 dB, and the supply power at tt up to 0.3 uW higher. The CI run of 9c80f2d
was itself within 0.03 dB and 0.01 uW of 09c5198.

Application notes
-----------------

Clock and range
~~~~~~~~~~~~~~~

The ripple edge follows the clock, so the clock must be changed together with RANGE. RANGE is
synchronised by two flip-flops and takes effect two clock edges after it changes. It then switches
the bias legs and the anti-alias resistor together, and the integrators are cleared for that one
clock cycle, so that the ladder restarts from VCM in the new range. In the mode testbench the
clock is switched by a kit mux 50 ns after a falling edge common to both clocks, and RANGE changes
at the same time. The table gives the cycles of the new clock until VOUT stays within 1% of its
settled tone (4 kHz at 0.4 V peak), and the largest distance of VOUT from VCM over the whole run.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Change
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - RANGE narrow to wide
     - 57
     - 59
     - 56
     -
   * - RANGE wide to narrow
     - 58
     - 57
     - 58
     -
   * - EN low for five cycles, then high (mode_enable)
     - 79
     - 78
     - 77
     - <= 100 cycles
   * - Largest distance of VOUT from VCM (mode_excursion)
     - 404.0
     - 401.7
     - 403.7
     - <= 450 mV

The worse of the two RANGE changes is held by mode_recover (80 cycles). The figures are from the
CI run of revision 5572f95 with the extracted slice. Without the one-cycle clear the ladder rang
into its new state and VOUT passed the 0.45 V swing after a RANGE change. With the clear, the
largest distance is the tone's own peak and the steps at the clock edges.

Choosing the clock
~~~~~~~~~~~~~~~~~~

The ripple edge is the clock divided by 37.65 and the -3 dB frequency is 1.389 times the edge,
in both ranges, so a required edge sets the clock (fclk = 37.65 fedge). The narrow range covers
edges of 2.72 to 4.08 kHz (clocks of 102.4 to 153.6 kHz) and the wide range edges of 10.9 to
16.3 kHz (409.6 to 614.4 kHz). Above the top clock the amplifiers, biased for their range, no
longer settle within the phase. Below the lowest clock the first alias band (fs - fedge) falls
where the anti-alias pole gives less than 8 dB. Edges between 4.08 and 10.9 kHz are therefore
not covered. A clock error moves the edge by the same share, so a 1% clock gives a 1% edge.

For example, an edge of 3.0 kHz needs a 112.95 kHz clock in the narrow range. The -3 dB point
is then 4.17 kHz, 4 fedge is 12.0 kHz, and the first alias band begins at 109.95 kHz, which the
pole attenuates by more than at 99.7 kHz, the band of the lowest clock. Every figure of the
table scales with the clock in the same way, except the supply power, which is given at the
nominal clock and 1 uA and grows a little with the clock (switch and clock-generator charge) and
in proportion to IREF (the amplifiers).

The clock's duty may lie between 45 and 55%. The clock generator keeps each phase at least the
shorter half of the period less 2.5 points (clkgen_width_duty), and the amplifiers' crossover at
0.8 uA is at least 2.86 times the top narrow clock and 3.01 times the top wide clock at every
corner (ugf_narrow_top, ugf_wide_top), which settles each phase within 0.1% in what is left
after the gap and the lead.

Enable and shutdown
~~~~~~~~~~~~~~~~~~~

EN low clears ctrl at once without a clock. The bias turns off, every integrator is held in reset
with its output clamped to VCM, and the clock generator stops in phase 1. With EN low the outputs
stay within 0.02 mV of VCM and the analog blocks draw at most 0.38 uA (ff_hot), not counting IREF
or ctrl, whose clocked flip-flops the testbenches run as logic.
The bias generator of the SoC should turn IREF off with EN to save its 1 uA.

EN is synchronised by two flip-flops, so the bias starts at the second clock edge after EN rises.
The output clamps hold every integrator at VCM until the eighth clock edge after that, while each
amplifier starts in reset, and the integrators are released from reset on the sixteenth, so the
clock must run for the filter to start. The two rows "VOUT from VCM while the bias starts" above
give the largest distance of VOUT from VCM from EN rising until that release. Over the
envelope (0.8 to 1.2 times the clock, 45 to 55% duty, 0.8 to 1.2 uA) the edge_wide testbench
gave at most 12.1 mV at ss_cold and 8.4 mV at ff_hot (doc/envelope.rst). The startup testbench
with IREF at 1.2 uA gave at most 5.9 mV (narrow) at revision 3084ed3, before the anti-alias and
amplifier changes of the envelope, and was not run again. From EN rising to VOUT
settled within 25 mV after a 0.2 V input step takes 252 us in the narrow range at every corner.

Output
~~~~~~

VOUT is the output of integrator 3, which integrates while CLK is high (phase 1) and holds
through phase 2. Sample it while CLK is low, best late in that phase. In the tone testbenches of
the CI run of revision 5572f95, VOUT moves by up to 20.3 mV just after the falling edge of CLK,
comes within 1 mV of its held value 0.22 us after the edge in the wide range and 0.58 us after it
in the narrow range, and moves by less than 0.14 mV over the last 150 ns of the phase, where the
testbenches sample it. VOUT may be loaded with up to 2 pF, which is the load of every
testbench and of the stability rows. The output amplifier (ota_out) has its nulling device sized
for that load. Phase 1 ends inside the IP up to 21 ns after CLK falls (the clkgen testbench's
p1_end_ns, schematic, 20.9 ns at ss_cold and 614 kHz, revision c0930ed). A switched load such as
an ADC's sampling capacitor must connect only after that, and must not exceed 2 pF. One that
connects at the falling edge of CLK fails the passband gain and THD rows.

VCM
~~~

VCM must be held at VDD/2 by a reference with an output impedance of 1 kOhm or less, which is
what the testbenches use. The IP decouples it with two cap_mim_m3_1 of 22.21 um square (about
1 pF each), which supply the charge that the plates draw at each clock edge, at most 0.25 pC
(see the requirements table). Larger source impedances were not simulated.

Input source impedance
~~~~~~~~~~~~~~~~~~~~~~

The anti-alias pole is a res_high_po resistor into 24 pF of MIM. At tt the resistor is about
230 kOhm in the narrow range and 58 kOhm in the wide range, which puts the pole at about 29 kHz
and 114 kHz. The source impedance adds to this resistor. The first integrator's input branch
(Cin = 0.225 pF) draws an average conductance of fs Cin, about 29 nS in the narrow range and
115 nS in the wide range, so the passband gain drops by about (R + Rs) fs Cin. With the 1 kOhm
of the testbench this is 0.67% (0.06 dB) in both ranges and is part of the passband gain above.
Each further 10 kOhm of source impedance adds about 0.03% in the narrow range and 0.12% in the
wide range, and lowers the pole by 4% and 17%. These are calculated from the tt values, not
simulated. The resistor and Cin were sized so that R fs Cin stays at or below 0.011 at the top
clock with high R and C (aa_load_narrow, aa_load_wide), which a source of 1 kOhm keeps.

Layout
------

.. figure:: ../layout/integ1.png
   :width: 320

   Integrator 1 as drawn in Magic, 108 by 144.9 um. The OTA is at the bottom, the switch row
   above it and the common-centroid capacitor array at the top, with routing channels between
   them and a ring of dummy units around the array.

Integrators 2 and 3 and the other blocks are not drawn. The slice passes DRC in the KLayout deck
of the PDK and in Magic, and its LVS matches, in the CI run of revision 5572f95. Three checks are
not part of that: antenna rules (Magic's own antenna check was run outside CI, at revisions
1684874 and 5572f95, and found no violation), metal density (no fill is drawn and no density deck is run),
and capacitor mismatch (the slice is simulated at the nominal model only).
