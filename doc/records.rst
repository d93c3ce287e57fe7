Model records
=============

These records run the ladder's real-number model (``model/ladder.sv`` under Verilator) for far
longer than the model bench does. Every record uses the nominal tt parameters of one model bench
run, with no mismatch. That run and the records were made by ``make records`` on the tree that
revision 0e9610e commits, which runs first

.. code-block:: sh

   signoff sim signoff/magpie_ladder.toml model --corner tt --samples 0 --out build/signoff/records

and left its parameters in ``build/signoff/records/spec/model/tt/model_params.json``. Integrator 1
was its extracted layout there and every other block its schematic. The same run printed
4.6747 kHz and 18.694 kHz for the model's -3 dB corners. ``make records`` reruns everything below.
The model is built once per parameter set into ``build/records/model_<hash>/``.

The model's update is linear. It has finite amplifier gain, a fixed unsettled fraction of each
step and the anti-alias pole, but no amplifier nonlinearity, so any harmonic in it is numerical.
Distortion on the transistors is the tone_narrow bench's THD row (0.026, 0.051 and 0.033 % at
tt, ss_cold and ff_hot in the CI run of revision 3af2efa).

Sweeps
------

.. code-block:: sh

   python3 -m magpie.records sweep --params build/signoff/records/spec/model/tt/model_params.json

Each range is swept from 0.05 to 10 fedge at 100 log-spaced tones of 0.4 V peak. The slowest
pole of the ladder (infinite gain, from the capacitors) decays by 1/e in 12.3 clock cycles, so
198 cycles (seven decades) are dropped before the fit. Refitting after 1900 cycles moved no gain
by more than 1e-6 dB. Each fit spans at least 4096 cycles and four periods of the tone. The
sweep ends at 0.27 fs in both ranges, so no tone aliases near DC or fs/2 and none was skipped.
The tones are written to ``build/records/sweep_narrow.csv`` and ``sweep_wide.csv``. The ripple
is taken on its own grid of 191 tones from 0.05 to 1 fedge, and f3db by bisection with
``magpie.model.f3db_hz``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Narrow (3.4 kHz)
     - Wide (13.6 kHz)
   * - Ripple, 0.05 to 1 fedge
     - 0.123 dB
     - 0.125 dB
   * - Gain at 0.3 fedge
     - -0.163 dB
     - -0.165 dB
   * - f3db
     - 4.6747 kHz
     - 18.694 kHz
   * - Attenuation at 2 fedge
     - 12.40 dB
     - 12.41 dB
   * - Attenuation at 4 fedge
     - 31.58 dB
     - 31.61 dB

The passband peaks at -0.106 dB near DC and dips to -0.196 dB at 0.5 fedge, and it stays within
0.1 dB of its peak up to 0.985 fedge. The ripple above 0.1 dB is the last 1.5% before fedge,
because the whole response sits about 1% low in frequency (f3db is 4.675 kHz against the
design's 4.72 kHz). No row of the specification is set on the model's ripple.

In the wide range the fit residual at 4 and 10 fedge is 1.4e-5 to 1.8e-5 V rms, a spur inside
the band (near 8 kHz for a 136 kHz tone) that scales exactly with the input. It is about 90 dB
below the input and does not move the fitted gain, but its source in the model was not found.

Spectrum of the 1 kHz tone
--------------------------

.. code-block:: sh

   python3 -m magpie.records spectrum --params build/signoff/records/spec/model/tt/model_params.json \
       --noise-dir build/signoff/records_noise/spec/noise/tt --temp-c 27

The narrow range is driven so that the output fundamental is 0.4 V peak. After 198 cycles, 2^16
samples at 128 kHz hold exactly 512 periods of 1 kHz, so the spectrum needs no window. THD counts
harmonics 2 to 10, SFDR compares the tone with every other bin, and the rest is the rms of every
other bin to 3.4 kHz. The run is made once quiet and once with the noise sources of the noise
record (seed 1). The spectra are in ``build/records/spectrum_1k.csv`` (with noise) and
``spectrum_1k_quiet.csv``, in dB relative to 1 V rms per bin.

.. list-table::
   :header-rows: 1

   * - Figure
     - Quiet
     - With noise
   * - THD
     - 6.7e-10 %
     - 0.0055 %
   * - SFDR
     - 174.5 dB
     - 83.9 dB
   * - Rest to 3.4 kHz
     - 3.3e-5 uVrms
     - 260.9 uVrms

Without noise the largest spur is at 63 kHz (-185.5 dBV), and the other bins sit near -240 dBV,
which is the rounding of the model's 13-digit text output. With noise on, THD is the noise in the
nine harmonic bins and SFDR is set by the largest noise bin (-94.9 dBV at 3.17 kHz).

In-band noise
-------------

.. code-block:: sh

   signoff sim signoff/magpie_ladder.toml noise --corner tt --out build/signoff/records_noise
   python3 -m magpie.records noise --params build/signoff/records/spec/model/tt/model_params.json \
       --noise-dir build/signoff/records_noise/spec/noise/tt --temp-c 27 --seeds 1 2 3 4

This is a second estimate of the noise_narrow row, from seeded white charge added once a clock at
each summing node of the model (NOISE_Q1 to NOISE_Q3). Each source is the sum of the variances
below, sized from the noise bench's spectra at tt and the model's capacitors:

- kT/C that the plate brings, kT times the branch capacitors (``magpie.noise.kt_charge_variance``),
- the charge across Ci at the end of its integrate phase, Ci squared times the variance of the
  "across" spectrum above fs/2,
- for integrators 2 and 3, the noise that c12 and c23 take from the output they sample, the same
  way,
- the amplifier's noise at its summing node.

The amplifier's noise is slow against the clock, so a white charge is only an approximation of
it. It is sized so that its density in band equals the band average, from 1 Hz to 3.4 kHz, of
the charge that the noise moves into the integrator, ``|Ci (1 - 1/z) + branches|^2`` times the
amplifier's density, times fs/2. That holds the in-band power where the ladder's charge gain is
flat, and it loses the spectrum's shape (1/f crowded near DC). Integrator 1's charge gain to VOUT
is flat within 2% across the band, and its amplifier part is the largest. The gains of
integrators 2 and 3 rise by up to 41% toward fedge, where their small amplifier parts are weighted
a little wrongly.

.. list-table::
   :header-rows: 1

   * - Part (aC rms a clock)
     - Integrator 1
     - Integrator 2
     - Integrator 3
   * - kT/C
     - 47.8
     - 20.4
     - 25.4
   * - Across Ci
     - 136.7
     - 139.8
     - 93.7
   * - Sampling (c12, c23)
     - 0
     - 35.4
     - 51.4
   * - Amplifier
     - 37.7
     - 17.5
     - 26.2

The model runs with no input for 2^16 cycles after 198, and the output is integrated to 3.4 kHz
from a Hann-windowed periodogram.

.. list-table::
   :header-rows: 1

   * - Estimate
     - In-band noise (uVrms)
   * - Model, seeds 1, 2, 3 and 4
     - 264.2, 260.0, 259.8, 268.9
   * - Model, rms of the four seeds
     - 263.2
   * - The same charges through the ladder's charge gains (``magpie.noise.inband_gain``)
     - 260.2
   * - .noise estimate, the same four parts
     - 260.0
   * - .noise estimate, all parts (the noise_narrow figure)
     - 267.3

The .noise run at tt gave 59.7 (kT/C), 241.2 (across Ci), 59.6 (sampling), 61.6 (held VOUT),
48.1 (amplifiers) and 4.7 uVrms (anti-alias resistor). The model carries neither the held
VOUT's noise nor the anti-alias resistor's, which would add about 7 uVrms. Its output spectrum
(seed 1) follows the charge gains within 5% in every band from 50 Hz to 64 kHz, and its rms
stays within 2% of its mean over the four quarters of the record.

Settling fractions
------------------

The model leaves a fixed share of every integrator step unsettled (SETTLE1 to SETTLE3 in each
range), and every model run measures it with ``benches/model_settle.sp``. Each integrator takes
its first step after reset, with its input 0.3 V from VCM, once at the range's clock and once at
a clock ten times slower, in the same circuit with the same mismatch draw. Both steps are taken
between held levels, sampled 10 ns before the hold phase lets go of its early line, and the
fraction is the share of the slow step that the clocked step misses. A positive fraction is a
short step. The deck has two copies with their inputs above and below VCM and takes the
difference of their steps, because every output drifts by 1 to 2 V/s, alike in both copies,
and over the slow step that drift would read as a loss of up to 5e-3. The amplifiers run from
the bias block and integrator 3 drives 2 pF, as in the filter.

The fractions below come from schematic runs (integrator 1 as its schematic, no mismatch) of
revision 7dfb9d8,

.. code-block:: sh

   signoff sim signoff/magpie_ladder.toml model --corner tt,ss_cold,ff_hot --schematic -j 1 \
       --samples 0 --out build/signoff/settle

and are read from ``build/signoff/settle/spec/model/CORNER/model_params.json``.

.. list-table::
   :header-rows: 1

   * - Integrator, range
     - tt
     - ss_cold
     - ff_hot
   * - 1, narrow
     - 4.5e-7
     - 8.8e-7
     - -1.1e-8
   * - 2, narrow
     - 5.5e-9
     - 2.1e-7
     - 1.2e-8
   * - 3, narrow
     - 3.1e-7
     - 3.6e-7
     - 1.7e-8
   * - 1, wide
     - 1.2e-6
     - 1.3e-5
     - 9.8e-8
   * - 2, wide
     - -4.4e-7
     - 6.2e-6
     - 1.0e-7
   * - 3, wide
     - 6.0e-7
     - 6.5e-6
     - 5.9e-7

Every integrator settles to within 1.3e-5 of its step at the nominal bias, and the wide range at
ss_cold, with the shortest phase at the lowest speed, is the slowest case. With reltol 1e-5 in
place of the deck's 1e-4 the figures at tt moved by less than 1e-6 (a run made when the deck was
written, before revision 4afebb8, and not repeated here), which is taken as their resolution, so the two
negative figures are settled steps within it. The same runs put the
model's -3 dB corners at 4.686 and 18.744 kHz (tt), 4.6715 and 18.685 kHz (ss_cold) and 4.698 and
18.792 kHz (ff_hot).

To see that the deck does read a step that falls short, it was run once at tt with IREF cut to
0.125 uA in both copies (the two current sources of the deck edited in a scratch copy of revision
7dfb9d8, the same command with ``--corner tt``), outside CI. It read 2.02, 1.73 and 0.20 % in the
narrow range and 3.09, 2.65 and 0.76 % in the wide range for integrators 1 to 3.
