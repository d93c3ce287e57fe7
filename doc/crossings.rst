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
     - 85.05
     - 77.36
     - 78
     - 79.59
     - 76.99
     - 82.78
     - 77.99
   * - pm_hold
     - at least 45 deg
     - 83.28
     - 75.74
     - 76.68
     - 78.11
     - 75.31
     - 81.22
     - 76.39
   * - pm_reset
     - at least 45 deg
     - 66.42
     - 57.31
     - 59.82
     - 60.69
     - 57.07
     - 62.35
     - 60.19
   * - ota_gm
     - at least 10 dB
     - 15.46
     - 14.51
     - 16.61
     - 16.76
     - 15.18
     - 15.53
     - 14.97
   * - ugf_narrow
     - at least 350 kHz
     - 634.2
     - 627.3
     - 731.5
     - 685.7
     - 605
     - 680.7
     - 590.4
   * - ugf_wide
     - at least 1500 kHz
     - 2198
     - 1908
     - 2308
     - 2257
     - 1900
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
     - 8.357
     - 12.46
     - 9.887
     - 9.279
     - 12.8
     - 9.892
     - 11.66
   * - range_kick
     - at most 50 mV
     - 25.86
     - 36.29
     - 27.32
     - 27.4
     - 40.45
     - 33.25
     - 33.25
   * - range_kick_left
     - at most 0.1 mV
     - 0.01557
     - 0.01851
     - 0.01065
     - 0.01003
     - 0.01735
     - 0.01275
     - 0.01278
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
     - 11.67
     - 11.24
     - 10.96
     - 11.4
     - 8.501
     - 13.7
   * - alias_wide
     - at least 8 dB
     - 11.71
     - 11.8
     - 11.34
     - 11.23
     - 11.54
     - 9.606
     - 13.78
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
     - 0.0008633
     - 0.2951
     - 0.002502
     - 0.0009991
     - 0.05444
     - 0.0008634
     - 0.3823
   * - shutdown_hold
     - at most 1 mV
     - 0.0006058
     - 0.1347
     - 0.0001368
     - 0.000337
     - 0.0292
     - 0.000606
     - 0.113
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
a660b05. Each cell is the worst value at that crossing, over both bias settings where a row
has them. Every row is met at every crossing.
