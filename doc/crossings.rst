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
     - 75.86
     - 77.77
     - 76.61
     - 76.25
     - 77.78
     - 75.86
     - 77.99
   * - ota_swing_gain
     - at least 55 dB
     - 74.84
     - 76.21
     - 76.04
     - 75.49
     - 76.68
     - 74.84
     - 77.15
   * - ota_slew
     - at least 0.2 V/us
     - 0.4854
     - 0.535
     - 0.5049
     - 0.4937
     - 0.5255
     - 0.5507
     - 0.49
   * - ota_pm
     - at least 60 deg
     - 82.97
     - 76.86
     - 79.09
     - 80.88
     - 77.74
     - 81.05
     - 78.09
   * - pm_hold
     - at least 45 deg
     - 80.15
     - 74.63
     - 77.1
     - 78.51
     - 75.34
     - 78.69
     - 75.79
   * - pm_reset
     - at least 45 deg
     - 60.23
     - 56.42
     - 59.84
     - 59.83
     - 56.65
     - 56.7
     - 60.01
   * - ota_gm
     - at least 10 dB
     - 15.88
     - 12.98
     - 14.82
     - 15.31
     - 13.33
     - 15.95
     - 13.07
   * - ugf_narrow
     - at least 350 kHz
     - 729.1
     - 726.2
     - 825.5
     - 781.5
     - 706
     - 780.8
     - 684.2
   * - ugf_wide
     - at least 1500 kHz
     - 2447
     - 2207
     - 2672
     - 2618
     - 2222
     - 2595
     - 2104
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
     - 8.353
     - 12.46
     - 9.883
     - 9.28
     - 12.81
     - 9.886
     - 11.66
   * - range_kick
     - at most 50 mV
     - 26.69
     - 35.84
     - 28.72
     - 28.46
     - 39.92
     - 34.31
     - 32.33
   * - range_kick_left
     - at most 0.1 mV
     - 0.01527
     - 0.02003
     - 0.01054
     - 0.009897
     - 0.03572
     - 0.01442
     - 0.02508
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
     - 12.58
     - 13.58
     - 13.14
     - 12.85
     - 13.3
     - 10.29
     - 15.65
   * - alias_wide
     - at least 8 dB
     - 12.73
     - 13.68
     - 13.22
     - 12.96
     - 13.4
     - 10.46
     - 15.73
   * - alias_narrow_low
     - at least 8 dB
     - 10.78
     - 11.75
     - 11.31
     - 11.04
     - 11.47
     - 8.575
     - 13.78
   * - alias_wide_low
     - at least 8 dB
     - 10.92
     - 11.84
     - 11.39
     - 11.14
     - 11.57
     - 8.736
     - 13.86
   * - aa_load_narrow
     - at most 0.011
     - 0.007151
     - 0.008071
     - 0.007649
     - 0.007392
     - 0.007799
     - 0.005282
     - 0.01052
   * - aa_load_wide
     - at most 0.011
     - 0.007265
     - 0.008139
     - 0.007697
     - 0.00746
     - 0.007871
     - 0.00538
     - 0.01058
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
     - 0.000898
     - 0.2958
     - 0.002549
     - 0.001038
     - 0.05455
     - 0.0008981
     - 0.383
   * - shutdown_hold
     - at most 1 mV
     - 0.0002577
     - 0.02359
     - 7.828e-05
     - 0.0001417
     - 0.004051
     - 0.0002578
     - 0.01949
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
f3894a3. Each cell is the worst value at that crossing, over both bias settings where a row
has them. Every row is met at every crossing.
