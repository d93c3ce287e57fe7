Crossings
=========

The three sign-off corners (tt; ss, 1.71 V, -20 C, high R and C; ff, 1.89 V, 85 C, low R and C)
do not reach every combination that the specification's ranges allow. Each block's shortest
bench was therefore run once at the crossings below, with the rows that it carries in sign-off.
``shutdown`` is the shortest whole-filter run, so it carries the logic and the clock generator
in place. Integrator 1 is its extracted layout in ``pm``, ``range_step`` and ``shutdown``, and
every other block is its schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - R and C
   * - ss_cold_nominal_rc
     - ss
     - 1.71
     - -20
     - nominal
   * - ff_hot_low_vdd
     - ff
     - 1.71
     - 85
     - nominal
   * - ff_cold_high_vdd
     - ff
     - 1.89
     - -20
     - nominal
   * - tt_cold
     - tt
     - 1.8
     - -20
     - nominal
   * - tt_hot
     - tt
     - 1.8
     - 85
     - nominal
   * - ss_low_rc
     - ss
     - 1.71
     - -20
     - low
   * - ff_high_rc
     - ff
     - 1.89
     - 85
     - high

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_nominal_rc
     - ff_hot_low_vdd
     - ff_cold_high_vdd
     - tt_cold
     - tt_hot
     - ss_low_rc
     - ff_high_rc
   * - switch_tau_n
     - at most 20 ns
     - 12.64
     - 8.382
     - 4.994
     - 7.448
     - 9.164
     - 12.64
     - 6.567
   * - switch_tau_tg
     - at most 20 ns
     - 8.52
     - 4.409
     - 3.435
     - 4.877
     - 4.842
     - 8.52
     - 3.661
   * - ota_gain
     - at least 60 dB
     - 81.13
     - 82.45
     - 81.93
     - 81.54
     - 82.53
     - 81.13
     - 82.77
   * - ota_swing_gain
     - at least 55 dB
     - 79.9
     - 80.65
     - 81.21
     - 80.61
     - 81.25
     - 79.9
     - 81.79
   * - ota_slew
     - at least 0.2 V/us
     - 0.4744
     - 0.4991
     - 0.4862
     - 0.4798
     - 0.4972
     - 0.539
     - 0.4516
   * - ota_pm
     - at least 60 deg
     - 83.65
     - 74.96
     - 76.43
     - 78.51
     - 75.02
     - 81.77
     - 75.52
   * - pm_hold
     - at least 45 deg
     - 80.54
     - 72.92
     - 74.64
     - 76.43
     - 72.91
     - 79.18
     - 73.47
   * - pm_reset
     - at least 45 deg
     - 59.67
     - 55.5
     - 58.53
     - 58.83
     - 55.46
     - 56.19
     - 58.7
   * - ota_gm
     - at least 10 dB
     - 15.48
     - 14.24
     - 16.29
     - 16.69
     - 15.03
     - 15.55
     - 14.68
   * - ugf_narrow
     - at least 350 kHz
     - 634.1
     - 627.1
     - 731.4
     - 685.6
     - 604.8
     - 680.5
     - 590.3
   * - ugf_wide
     - at least 1500 kHz
     - 2197
     - 1907
     - 2307
     - 2256
     - 1899
     - 2329
     - 1802
   * - bias_drift
     - at most 5 %
     - 0.05252
     - 0.05791
     - 0.06378
     - 0.05711
     - 0.04959
     - 0.05252
     - 0.05514
   * - range_ref_dip
     - at most 50 mV
     - 8.354
     - 12.46
     - 9.883
     - 9.28
     - 12.81
     - 9.886
     - 11.66
   * - range_kick
     - at most 50 mV
     - 25.9
     - 36.3
     - 27.26
     - 27.38
     - 40.45
     - 33.07
     - 33.28
   * - range_kick_left
     - at most 0.1 mV
     - 0.01806
     - 0.01838
     - 0.01065
     - 0.01001
     - 0.02248
     - 0.01439
     - 0.02121
   * - clkgen_gap
     - at least 10 and at most 40 ns
     - 19.21
     - 16.64
     - 11.44
     - 14.37
     - 17.1
     - 19.21
     - 13.49
   * - clkgen_lead
     - at least 3 and at most 10 ns
     - 5.984
     - 5.352
     - 3.624
     - 4.48
     - 5.312
     - 5.984
     - 4.282
   * - clkgen_width
     - at least 47.5 %
     - 48.99
     - 49.13
     - 49.39
     - 49.24
     - 49.11
     - 48.99
     - 49.29
   * - clkgen_parked
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - alias_narrow
     - at least 8 dB
     - 10.7
     - 11.68
     - 11.24
     - 10.97
     - 11.4
     - 8.505
     - 13.71
   * - alias_wide
     - at least 8 dB
     - 10.83
     - 11.78
     - 11.34
     - 11.07
     - 11.51
     - 8.641
     - 13.8
   * - sequence_shutdown
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - shutdown_current
     - at most 1 uA
     - 0.0009005
     - 0.2954
     - 0.002551
     - 0.00104
     - 0.0545
     - 0.0009007
     - 0.3826
   * - shutdown_hold
     - at most 1 mV
     - 0.0002755
     - 0.02364
     - 8.47e-05
     - 0.0001514
     - 0.004077
     - 0.0002755
     - 0.01953
   * - shutdown_parked
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

This file is written by ``make crossings``, which runs ``signoff run crossings/crossings.toml``
and then ``python3 -m magpie.crossings``. The figures above are from that run at revision
2afedfc. Each cell is the worst value at that crossing, over both bias settings where a row
has them. Every row is met at every crossing.
