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
     - up to 2 pF, connected 21 ns or more after CLK falls (datasheet, Output)
     - up to 2 pF, connected 21 ns or more after CLK falls (datasheet, Output)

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
     - -0.1543
     - -0.1098
   * - thd_narrow
     - at most 0.5 %
     - 0.06863
     - 0.05323
   * - gain_wide
     - at least -0.5 and at most 0.5 dB
     - -0.159
     - -0.1125
   * - edge_narrow
     - at least -3.6 and at most -2.4 dB
     - -3.335
     - -3.179
   * - edge_wide
     - at least -3.6 and at most -2.4 dB
     - -3.348
     - -3.191
   * - thd_wide
     - at most 0.1 %
     - 0.07626
     - 0.02775
   * - resid_tone_narrow
     - at least 40 dB
     - 66.27
     - 68.28
   * - resid_tone_wide
     - at least 40 dB
     - 65.46
     - 73.34
   * - resid_edge_narrow
     - at least 40 dB
     - 68.76
     - 70.5
   * - resid_edge_wide
     - at least 40 dB
     - 70.42
     - 71.48
   * - model_gain_narrow
     - at least -0.1 and at most 0.1 dB
     - -0.02806
     - -0.03918
   * - model_gain_wide
     - at least -0.1 and at most 0.1 dB
     - -0.02175
     - -0.03689
   * - model_edge_narrow
     - at least -0.1 and at most 0.1 dB
     - -0.03051
     - -0.03752
   * - model_edge_wide
     - at least -0.1 and at most 0.1 dB
     - -0.0296
     - -0.03001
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
     - 12.08
     - 8.367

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
     - -0.07293
     - 0.05323
     - 68.28
     - -0.03918
     - 0
   * - ff_hot
     - 0.8
     - 45%
     - 1.2
     - -0.07278
     - 0.03369
     - 72.22
     - -0.03888
     - 0
   * - ff_hot
     - 0.8
     - 55%
     - 0.8
     - -0.08284
     - 0.01834
     - 77.16
     - -0.02927
     - 0
   * - ff_hot
     - 0.8
     - 55%
     - 1.2
     - -0.08231
     - 0.02978
     - 72.66
     - -0.02935
     - 0
   * - ff_hot
     - 1.2
     - 45%
     - 0.8
     - -0.1031
     - 0.03517
     - 71.79
     - -0.0318
     - 0
   * - ff_hot
     - 1.2
     - 45%
     - 1.2
     - -0.09971
     - 0.03629
     - 71.41
     - -0.03473
     - 0
   * - ff_hot
     - 1.2
     - 55%
     - 0.8
     - -0.1098
     - 0.033
     - 72.11
     - -0.02513
     - 0
   * - ff_hot
     - 1.2
     - 55%
     - 1.2
     - -0.1097
     - 0.03256
     - 72.65
     - -0.02477
     - 0
   * - ss_cold
     - 0.8
     - 45%
     - 0.8
     - -0.1034
     - 0.0607
     - 67.29
     - -0.02806
     - 0
   * - ss_cold
     - 0.8
     - 45%
     - 1.2
     - -0.1055
     - 0.06863
     - 66.27
     - -0.02527
     - 0
   * - ss_cold
     - 0.8
     - 55%
     - 0.8
     - -0.1154
     - 0.05443
     - 68.27
     - -0.01606
     - 0
   * - ss_cold
     - 0.8
     - 55%
     - 1.2
     - -0.1147
     - 0.05135
     - 68.74
     - -0.01606
     - 0
   * - ss_cold
     - 1.2
     - 45%
     - 0.8
     - -0.1456
     - 0.059
     - 67.36
     - -0.02145
     - 0
   * - ss_cold
     - 1.2
     - 45%
     - 1.2
     - -0.1441
     - 0.06246
     - 67.03
     - -0.02223
     - 0
   * - ss_cold
     - 1.2
     - 55%
     - 0.8
     - -0.1525
     - 0.06386
     - 66.75
     - -0.01457
     - 0
   * - ss_cold
     - 1.2
     - 55%
     - 1.2
     - -0.1543
     - 0.06205
     - 66.91
     - -0.01202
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
     - -0.07696
     - 0.02542
     - 74.23
     - -0.03593
     - 0
   * - ff_hot
     - 0.8
     - 45%
     - 1.2
     - -0.07585
     - 0.02381
     - 74.8
     - -0.03689
     - 0
   * - ff_hot
     - 0.8
     - 55%
     - 0.8
     - -0.08428
     - 0.0271
     - 73.9
     - -0.02861
     - 0
   * - ff_hot
     - 0.8
     - 55%
     - 1.2
     - -0.08413
     - 0.02628
     - 74.3
     - -0.02861
     - 0
   * - ff_hot
     - 1.2
     - 45%
     - 0.8
     - -0.1031
     - 0.02775
     - 73.34
     - -0.03289
     - 0
   * - ff_hot
     - 1.2
     - 45%
     - 1.2
     - -0.1026
     - 0.02445
     - 74.27
     - -0.03324
     - 0
   * - ff_hot
     - 1.2
     - 55%
     - 0.8
     - -0.1125
     - 0.02531
     - 74.26
     - -0.0235
     - 0
   * - ff_hot
     - 1.2
     - 55%
     - 1.2
     - -0.1112
     - 0.02288
     - 75.17
     - -0.02459
     - 0
   * - ss_cold
     - 0.8
     - 45%
     - 0.8
     - -0.1105
     - 0.06409
     - 66.91
     - -0.02175
     - 0
   * - ss_cold
     - 0.8
     - 45%
     - 1.2
     - -0.1108
     - 0.07556
     - 65.53
     - -0.02115
     - 0
   * - ss_cold
     - 0.8
     - 55%
     - 0.8
     - -0.1179
     - 0.06038
     - 67.44
     - -0.01434
     - 0
   * - ss_cold
     - 0.8
     - 55%
     - 1.2
     - -0.1183
     - 0.0703
     - 66.08
     - -0.01367
     - 0
   * - ss_cold
     - 1.2
     - 45%
     - 0.8
     - -0.1494
     - 0.064
     - 66.9
     - -0.01932
     - 0
   * - ss_cold
     - 1.2
     - 45%
     - 1.2
     - -0.1498
     - 0.06825
     - 66.37
     - -0.01858
     - 0
   * - ss_cold
     - 1.2
     - 55%
     - 0.8
     - -0.159
     - 0.06427
     - 66.86
     - -0.009616
     - 0
   * - ss_cold
     - 1.2
     - 55%
     - 1.2
     - -0.1588
     - 0.07626
     - 65.46
     - -0.009569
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
     - -3.089
     - 70.82
     - -0.0299
     - 0
   * - ff_hot
     - 0.8
     - 45%
     - 1.2
     - -3.08
     - 71.79
     - -0.03752
     - 0
   * - ff_hot
     - 0.8
     - 55%
     - 0.8
     - -3.096
     - 71.69
     - -0.02303
     - 0
   * - ff_hot
     - 0.8
     - 55%
     - 1.2
     - -3.093
     - 72.55
     - -0.02425
     - 0
   * - ff_hot
     - 1.2
     - 45%
     - 0.8
     - -3.168
     - 71.72
     - -0.03016
     - 0
   * - ff_hot
     - 1.2
     - 45%
     - 1.2
     - -3.171
     - 71.09
     - -0.02602
     - 0
   * - ff_hot
     - 1.2
     - 55%
     - 0.8
     - -3.179
     - 70.74
     - -0.0187
     - 0
   * - ff_hot
     - 1.2
     - 55%
     - 1.2
     - -3.176
     - 70.5
     - -0.02087
     - 0
   * - ss_cold
     - 0.8
     - 45%
     - 0.8
     - -3.163
     - 69.47
     - -0.02873
     - 0
   * - ss_cold
     - 0.8
     - 45%
     - 1.2
     - -3.16
     - 69.06
     - -0.03051
     - 0
   * - ss_cold
     - 0.8
     - 55%
     - 0.8
     - -3.172
     - 69.68
     - -0.01942
     - 0
   * - ss_cold
     - 0.8
     - 55%
     - 1.2
     - -3.168
     - 69.82
     - -0.02247
     - 0
   * - ss_cold
     - 1.2
     - 45%
     - 0.8
     - -3.323
     - 68.76
     - -0.02841
     - 0
   * - ss_cold
     - 1.2
     - 45%
     - 1.2
     - -3.321
     - 68.97
     - -0.02932
     - 0
   * - ss_cold
     - 1.2
     - 55%
     - 0.8
     - -3.335
     - 69.06
     - -0.01713
     - 0
   * - ss_cold
     - 1.2
     - 55%
     - 1.2
     - -3.333
     - 69.54
     - -0.01735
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
     - 72.77
     - -0.02934
     - 0
     - 6.91
   * - ff_hot
     - 0.8
     - 45%
     - 1.2
     - -3.097
     - 73.07
     - -0.03001
     - 0
     - 7.757
   * - ff_hot
     - 0.8
     - 55%
     - 0.8
     - -3.104
     - 72.68
     - -0.02323
     - 0
     - 6.942
   * - ff_hot
     - 0.8
     - 55%
     - 1.2
     - -3.105
     - 72.51
     - -0.02187
     - 0
     - 8.367
   * - ff_hot
     - 1.2
     - 45%
     - 0.8
     - -3.181
     - 71.48
     - -0.02629
     - 0
     - 6.936
   * - ff_hot
     - 1.2
     - 45%
     - 1.2
     - -3.181
     - 71.72
     - -0.02615
     - 0
     - 8.32
   * - ff_hot
     - 1.2
     - 55%
     - 0.8
     - -3.191
     - 71.66
     - -0.01675
     - 0
     - 5.983
   * - ff_hot
     - 1.2
     - 55%
     - 1.2
     - -3.189
     - 71.84
     - -0.01802
     - 0
     - 8.251
   * - ss_cold
     - 0.8
     - 45%
     - 0.8
     - -3.172
     - 71.18
     - -0.0296
     - 0
     - 8.994
   * - ss_cold
     - 0.8
     - 45%
     - 1.2
     - -3.173
     - 70.6
     - -0.02831
     - 0
     - 11.65
   * - ss_cold
     - 0.8
     - 55%
     - 0.8
     - -3.18
     - 70.87
     - -0.02161
     - 0
     - 8.815
   * - ss_cold
     - 0.8
     - 55%
     - 1.2
     - -3.18
     - 71.19
     - -0.02081
     - 0
     - 12.08
   * - ss_cold
     - 1.2
     - 45%
     - 0.8
     - -3.339
     - 70.99
     - -0.02755
     - 0
     - 11.82
   * - ss_cold
     - 1.2
     - 45%
     - 1.2
     - -3.34
     - 70.97
     - -0.0251
     - 0
     - 11.52
   * - ss_cold
     - 1.2
     - 55%
     - 0.8
     - -3.348
     - 70.42
     - -0.01801
     - 0
     - 11.16
   * - ss_cold
     - 1.2
     - 55%
     - 1.2
     - -3.348
     - 70.48
     - -0.01669
     - 0
     - 11.56

This file is written by ``make envelope``, which runs ``signoff run envelope/envelope.toml`` and
then ``python3 -m magpie.envelope``. The figures are from that run at revision 1753c9f, on the
schematic with integrator 1 extracted. Every row is met at every point of the envelope at both corners.
