Operating envelope
==================

The filter is specified over an envelope around its two nominal points, because the ripple edge
is set with the clock, IREF comes from an untrimmed bias generator and VOUT may be loaded by a
sampling ADC.

.. list-table::
   :header-rows: 1

   * - Condition
     - Narrow range
     - Wide range
   * - CLK
     - 102 to 154 kHz (128 kHz nominal)
     - 410 to 614 kHz (512 kHz nominal)
   * - CLK duty
     - 45 to 55%
     - 45 to 55%
   * - IREF
     - 0.8 to 1.2 uA
     - 0.8 to 1.2 uA
   * - VOUT load
     - up to 2 pF, read while CLK is low
     - up to 2 pF, read while CLK is low

The tone and edge benches of both ranges were run at every corner of that envelope (0.8 and 1.2
times the nominal clock, 45 and 55% duty, 0.8 and 1.2 uA), at ss_cold and ff_hot, with 2 pF on
VOUT and integrator 1 as its extracted layout. Tones scale with the clock, so each run sits at the
same place in the response as the nominal run, and its record has the same number of clock
cycles. Each row below is a sign-off row with its own limit, and each cell is its worst value
over the eight envelope points at that corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot
   * - gain_narrow
     - at least -0.5 and at most 0.5 dB
     - -0.1539
     - -0.1128
   * - thd_narrow
     - at most 0.5 %
     - 0.07619
     - 0.08461
   * - gain_wide
     - at least -0.5 and at most 0.5 dB
     - -0.1626
     - -0.1138
   * - edge_narrow
     - at least -3.6 and at most -2.4 dB
     - -3.333
     - -3.18
   * - edge_wide
     - at least -3.6 and at most -2.4 dB
     - -3.351
     - -3.192
   * - thd_wide
     - at most 0.1 %
     - 0.1055, missed
     - 0.04567
   * - resid_tone_narrow
     - at least 40 dB
     - 65.05
     - 64.26
   * - resid_tone_wide
     - at least 40 dB
     - 62.69
     - 69.51
   * - resid_edge_narrow
     - at least 40 dB
     - 67.85
     - 69.89
   * - resid_edge_wide
     - at least 40 dB
     - 69.41
     - 71.32
   * - model_gain_narrow
     - at least -0.1 and at most 0.1 dB
     - -0.02771
     - -0.04314
   * - model_gain_wide
     - at least -0.1 and at most 0.1 dB
     - -0.02079
     - -0.03662
   * - model_edge_narrow
     - at least -0.1 and at most 0.1 dB
     - -0.0335
     - -0.03501
   * - model_edge_wide
     - at least -0.1 and at most 0.1 dB
     - -0.03
     - -0.03006
   * - sequence_tone_narrow
     - at most 0
     - 0
     - 0
   * - sequence_tone_wide
     - at most 0
     - 0
     - 0
   * - sequence_edge_narrow
     - at most 0
     - 0
     - 0
   * - sequence_edge_wide
     - at most 0
     - 0
     - 0
   * - enable_wide
     - at most 20 mV
     - 14.54
     - 8.706

tone_narrow
-----------

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock / nominal
     - Duty
     - IREF (uA)
     - gain_narrow
     - thd_narrow
     - resid_tone_narrow
     - model_gain_narrow
     - sequence_tone_narrow
   * - ff_hot
     - 0.8
     - 45%
     - 0.8
     - -0.06903
     - 0.05504
     - 68.05
     - -0.04314
     - 0
   * - ff_hot
     - 0.8
     - 45%
     - 1.2
     - -0.07526
     - 0.06218
     - 67.06
     - -0.03645
     - 0
   * - ff_hot
     - 0.8
     - 55%
     - 0.8
     - -0.08289
     - 0.02849
     - 73.39
     - -0.02927
     - 0
   * - ff_hot
     - 0.8
     - 55%
     - 1.2
     - -0.08365
     - 0.03373
     - 71.89
     - -0.02806
     - 0
   * - ff_hot
     - 1.2
     - 45%
     - 0.8
     - -0.1048
     - 0.04128
     - 70.37
     - -0.03021
     - 0
   * - ff_hot
     - 1.2
     - 45%
     - 1.2
     - -0.1011
     - 0.08461
     - 64.26
     - -0.03343
     - 0
   * - ff_hot
     - 1.2
     - 55%
     - 0.8
     - -0.1081
     - 0.03807
     - 71.21
     - -0.02689
     - 0
   * - ff_hot
     - 1.2
     - 55%
     - 1.2
     - -0.1128
     - 0.06701
     - 66.1
     - -0.02174
     - 0
   * - ss_cold
     - 0.8
     - 45%
     - 0.8
     - -0.1037
     - 0.0638
     - 66.89
     - -0.02771
     - 0
   * - ss_cold
     - 0.8
     - 45%
     - 1.2
     - -0.1044
     - 0.05397
     - 68.24
     - -0.02637
     - 0
   * - ss_cold
     - 0.8
     - 55%
     - 0.8
     - -0.1162
     - 0.05356
     - 68.27
     - -0.01522
     - 0
   * - ss_cold
     - 0.8
     - 55%
     - 1.2
     - -0.1136
     - 0.04704
     - 69.28
     - -0.01717
     - 0
   * - ss_cold
     - 1.2
     - 45%
     - 0.8
     - -0.1472
     - 0.06402
     - 66.67
     - -0.01985
     - 0
   * - ss_cold
     - 1.2
     - 45%
     - 1.2
     - -0.1449
     - 0.07619
     - 65.05
     - -0.02142
     - 0
   * - ss_cold
     - 1.2
     - 55%
     - 0.8
     - -0.1539
     - 0.06939
     - 65.96
     - -0.0131
     - 0
   * - ss_cold
     - 1.2
     - 55%
     - 1.2
     - -0.1537
     - 0.06785
     - 65.85
     - -0.01262
     - 0

tone_wide
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock / nominal
     - Duty
     - IREF (uA)
     - gain_wide
     - thd_wide
     - resid_tone_wide
     - model_gain_wide
     - sequence_tone_wide
   * - ff_hot
     - 0.8
     - 45%
     - 0.8
     - -0.07834
     - 0.04533
     - 69.51
     - -0.03461
     - 0
   * - ff_hot
     - 0.8
     - 45%
     - 1.2
     - -0.07623
     - 0.03451
     - 71.88
     - -0.03662
     - 0
   * - ff_hot
     - 0.8
     - 55%
     - 0.8
     - -0.08566
     - 0.04567
     - 69.67
     - -0.0273
     - 0
   * - ff_hot
     - 0.8
     - 55%
     - 1.2
     - -0.08497
     - 0.03269
     - 72.36
     - -0.02788
     - 0
   * - ff_hot
     - 1.2
     - 45%
     - 0.8
     - -0.1045
     - 0.04391
     - 70.04
     - -0.0315
     - 0
   * - ff_hot
     - 1.2
     - 45%
     - 1.2
     - -0.1029
     - 0.03292
     - 72.43
     - -0.03303
     - 0
   * - ff_hot
     - 1.2
     - 55%
     - 0.8
     - -0.1138
     - 0.03382
     - 72.33
     - -0.02224
     - 0
   * - ff_hot
     - 1.2
     - 55%
     - 1.2
     - -0.1112
     - 0.03134
     - 72.78
     - -0.02478
     - 0
   * - ss_cold
     - 0.8
     - 45%
     - 0.8
     - -0.1114
     - 0.07121
     - 66.03
     - -0.02079
     - 0
   * - ss_cold
     - 0.8
     - 45%
     - 1.2
     - -0.1138
     - 0.09999
     - 63.06
     - -0.01816
     - 0
   * - ss_cold
     - 0.8
     - 55%
     - 0.8
     - -0.1202
     - 0.09021
     - 63.89
     - -0.01196
     - 0
   * - ss_cold
     - 0.8
     - 55%
     - 1.2
     - -0.1204
     - 0.09132
     - 63.93
     - -0.01156
     - 0
   * - ss_cold
     - 1.2
     - 45%
     - 0.8
     - -0.1517
     - 0.0798
     - 64.91
     - -0.01691
     - 0
   * - ss_cold
     - 1.2
     - 45%
     - 1.2
     - -0.1516
     - 0.0937
     - 63.74
     - -0.0167
     - 0
   * - ss_cold
     - 1.2
     - 55%
     - 0.8
     - -0.1589
     - 0.07552
     - 65.55
     - -0.009676
     - 0
   * - ss_cold
     - 1.2
     - 55%
     - 1.2
     - -0.1626
     - 0.1055
     - 62.69
     - -0.005765
     - 0

edge_narrow
-----------

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock / nominal
     - Duty
     - IREF (uA)
     - edge_narrow
     - resid_edge_narrow
     - model_edge_narrow
     - sequence_edge_narrow
   * - ff_hot
     - 0.8
     - 45%
     - 0.8
     - -3.088
     - 71.38
     - -0.03105
     - 0
   * - ff_hot
     - 0.8
     - 45%
     - 1.2
     - -3.083
     - 71.7
     - -0.03501
     - 0
   * - ff_hot
     - 0.8
     - 55%
     - 0.8
     - -3.094
     - 71.25
     - -0.02508
     - 0
   * - ff_hot
     - 0.8
     - 55%
     - 1.2
     - -3.093
     - 70.98
     - -0.02527
     - 0
   * - ff_hot
     - 1.2
     - 45%
     - 0.8
     - -3.167
     - 72.25
     - -0.0314
     - 0
   * - ff_hot
     - 1.2
     - 45%
     - 1.2
     - -3.172
     - 71.63
     - -0.02538
     - 0
   * - ff_hot
     - 1.2
     - 55%
     - 0.8
     - -3.18
     - 69.89
     - -0.01837
     - 0
   * - ff_hot
     - 1.2
     - 55%
     - 1.2
     - -3.176
     - 71
     - -0.021
     - 0
   * - ss_cold
     - 0.8
     - 45%
     - 0.8
     - -3.158
     - 68.67
     - -0.0335
     - 0
   * - ss_cold
     - 0.8
     - 45%
     - 1.2
     - -3.16
     - 68.55
     - -0.03021
     - 0
   * - ss_cold
     - 0.8
     - 55%
     - 0.8
     - -3.172
     - 68.66
     - -0.01976
     - 0
   * - ss_cold
     - 0.8
     - 55%
     - 1.2
     - -3.166
     - 69.73
     - -0.02428
     - 0
   * - ss_cold
     - 1.2
     - 45%
     - 0.8
     - -3.324
     - 67.85
     - -0.02832
     - 0
   * - ss_cold
     - 1.2
     - 45%
     - 1.2
     - -3.318
     - 68.59
     - -0.03201
     - 0
   * - ss_cold
     - 1.2
     - 55%
     - 0.8
     - -3.333
     - 70.02
     - -0.01942
     - 0
   * - ss_cold
     - 1.2
     - 55%
     - 1.2
     - -3.332
     - 68.92
     - -0.01777
     - 0

edge_wide
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock / nominal
     - Duty
     - IREF (uA)
     - edge_wide
     - resid_edge_wide
     - model_edge_wide
     - sequence_edge_wide
     - enable_wide
   * - ff_hot
     - 0.8
     - 45%
     - 0.8
     - -3.098
     - 72.61
     - -0.02927
     - 0
     - 7.1
   * - ff_hot
     - 0.8
     - 45%
     - 1.2
     - -3.097
     - 72.86
     - -0.03006
     - 0
     - 8.706
   * - ff_hot
     - 0.8
     - 55%
     - 0.8
     - -3.105
     - 71.9
     - -0.02217
     - 0
     - 7.276
   * - ff_hot
     - 0.8
     - 55%
     - 1.2
     - -3.105
     - 72.77
     - -0.02155
     - 0
     - 8.366
   * - ff_hot
     - 1.2
     - 45%
     - 0.8
     - -3.182
     - 72.27
     - -0.0262
     - 0
     - 7.816
   * - ff_hot
     - 1.2
     - 45%
     - 1.2
     - -3.18
     - 72.11
     - -0.02705
     - 0
     - 8.464
   * - ff_hot
     - 1.2
     - 55%
     - 0.8
     - -3.192
     - 71.32
     - -0.01609
     - 0
     - 6.705
   * - ff_hot
     - 1.2
     - 55%
     - 1.2
     - -3.189
     - 71.43
     - -0.01835
     - 0
     - 8.067
   * - ss_cold
     - 0.8
     - 45%
     - 0.8
     - -3.171
     - 71.53
     - -0.03
     - 0
     - 10.98
   * - ss_cold
     - 0.8
     - 45%
     - 1.2
     - -3.173
     - 70.86
     - -0.0275
     - 0
     - 14.54
   * - ss_cold
     - 0.8
     - 55%
     - 0.8
     - -3.18
     - 70.17
     - -0.02194
     - 0
     - 11.03
   * - ss_cold
     - 0.8
     - 55%
     - 1.2
     - -3.181
     - 70.41
     - -0.02027
     - 0
     - 14.35
   * - ss_cold
     - 1.2
     - 45%
     - 0.8
     - -3.339
     - 70.5
     - -0.02777
     - 0
     - 13.95
   * - ss_cold
     - 1.2
     - 45%
     - 1.2
     - -3.341
     - 70.5
     - -0.02406
     - 0
     - 12.87
   * - ss_cold
     - 1.2
     - 55%
     - 0.8
     - -3.348
     - 69.41
     - -0.01937
     - 0
     - 13.58
   * - ss_cold
     - 1.2
     - 55%
     - 1.2
     - -3.351
     - 69.77
     - -0.01435
     - 0
     - 11.97

This file is written by ``make envelope``, which runs ``signoff run envelope/envelope.toml`` and
then ``python3 -m magpie.envelope``. The figures are from that run at revision 5915ea3, on the
schematic with integrator 1 extracted. Missed: thd_wide at ss_cold.
