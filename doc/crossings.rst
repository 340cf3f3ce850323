Crossing runs
=============

The four corners of the limits (tt, ss_hot, ss_cold and ff_cold) hold every
row in CI. The ranges of the specification also allow the crossings below,
and each block's shortest bench runs at them once, outside CI, with `make
crossings`. The corners are defined in signoff/crossings/crossings.toml,
which includes the project's configuration and adds them. Their names give
the process, the temperature, the supply and the resistor and capacitor
corners (rbcw is res bcs with cap wcs).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corners
   * - Slow and cold at the high supply
     - ss, -40 C, 1.32 V, wcs passives (ss_cold covers 1.08 V in CI)
   * - Fast and hot at the low supply
     - ff, 125 C, 1.08 V, every pairing of the passives
   * - Passives against transistors
     - ss at 1.08 V hot and cold, ff at 1.08 and 1.32 V hot and at 1.32 V
       cold, with resistors and capacitors each at bcs and at wcs, where CI
       does not already run the pairing

The blocks and their benches are the core with its bias (loop at 150 and
50 pF and at 0.15, 0.25 and 0.35 V, and startup), the transmission gates
(tgate_ron), the strobe buffer (strobe_edge) and the comparator
(comp_resolve at 0.15 and 0.35 V). The whole screen then runs once at the
corner where the loop came out worst.

Results
-------

The tables hold the worst figure of each row at each corner. They were
typed out by tools/crossings_table.py from the values of `make crossings`
on sources 120946d763fc, 2026-12-25, where the core ran as its extraction
(every run printed core_extracted = 1) and the bias, gates, strobe buffer
and comparator as schematics. The signoff sim of the blocks ended with
rows missed, and `make crossings` then ran its screen and table steps and
failed, as it should.

Every figure meets its limit except three. The rising 200 mV step still
overshoots at 125 C with ff transistors and bcs capacitors: 13.0% into
150 pF at 1.08 V with wcs resistors, 10.5% with bcs resistors, 7.8 and 10.4% at
1.32 V, and 10.0% into 500 pF with RANGE high, against 5% (14.5% and 10.4%
before the class-AB stage). A held 100 uA sourced load fails with ff
transistors at 125 C. At 1.08 V it is not held and VOUT falls out of
regulation (loop gain -30.4 to -27.4 dB), and at 1.32 V the gain falls below
85 dB (59.6 to 60.1 dB) as well as the phase margin (35.5 to 40.3 deg,
against 50 deg). At the other crossings that ran the phase margin with the
held load is at least 54.5 deg, but none of them has tt transistors: with
tt transistors at 125 C a sourced 100 uA fails the phase margin as well,
and at 1.08 V the gain falls below 85 dB. The tables below leave the
held-load runs out. The
stretch gain of 95 dB at 0.25 V is missed at eight fast and hot crossings
(94.8 dB at worst), while the gain row of 85 dB holds without a held load.
The two misses stand on the pending list as crossings_overshoot and
crossings_pm_load, and the design failures document records the attempts
made on the overshoot.

.. list-table:: make crossings on sources 120946d763fc, 2026-12-25
   :header-rows: 1

   * - Corner
     - Gain, 0.15 and 0.35 V (dB)
     - Gain, 0.25 V (dB)
     - UGF, 150 pF (MHz)
     - PM (deg)
     - GM (dB)
     - Start-up (us)
     - Ron (kOhm)
     - Strobe rise (ns)
     - Strobe fall (ns)
     - Resolve (ns)
     - Decisions
     - Kick (mV)
     - Rise, 150 pF (us)
     - Fall, 150 pF (us)
     - Overshoot rise (%)
     - Overshoot fall (%)
   * - ss_cold_1v32_rwcw
     - 108.8
     - 110.1
     - 2.641
     - 66.95
     - 11.7
     - 1.355
     - 0.191
     - 0.1266
     - 0.1103
     - 11.52
     - 1
     - 0.4457
     - 0.2659
     - 0.2763
     - 0.004522
     - 0.0019
   * - ss_hot_1v08_rbcb
     - 95.9
     - 98.31
     - 1.984
     - 57.5
     - 10.18
     - 0.8368
     - 0.5014
     - 0.1739
     - 0.162
     - 18.94
     - 1
     - 0.2456
     - 0.3729
     - 0.2745
     - 2.723
     - 0.3962
   * - ss_hot_1v08_rwcb
     - 95.92
     - 98.34
     - 1.983
     - 60.01
     - 10.77
     - 1.144
     - 0.5014
     - 0.1739
     - 0.162
     - 18.94
     - 1
     - 0.2456
     - 0.3569
     - 0.2811
     - 2.219
     - 0.1661
   * - ss_hot_1v08_rwcw
     - 95.92
     - 98.34
     - 1.627
     - 65.7
     - 12.54
     - 1.31
     - 0.5014
     - 0.1782
     - 0.166
     - 19.39
     - 1
     - 0.2108
     - 0.3333
     - 0.3763
     - 0.2483
     - 0.04929
   * - ss_cold_1v08_rbcb
     - 106.5
     - 107.6
     - 3.037
     - 56.65
     - 9.966
     - 0.9723
     - 0.6272
     - 0.1454
     - 0.1345
     - 15.88
     - 1
     - 0.4647
     - 0.2988
     - 0.225
     - 2.021
     - 0.4268
   * - ss_cold_1v08_rbcw
     - 106.5
     - 107.6
     - 2.496
     - 63.01
     - 11.69
     - 1.168
     - 0.6272
     - 0.1493
     - 0.1381
     - 16.14
     - 1
     - 0.4107
     - 0.2777
     - 0.2898
     - 0.6708
     - 0.01276
   * - ss_cold_1v08_rwcb
     - 106.5
     - 107.7
     - 3.019
     - 58.84
     - 10.08
     - 1.257
     - 0.6272
     - 0.1454
     - 0.1345
     - 15.88
     - 1
     - 0.4647
     - 0.2942
     - 0.2271
     - 1.883
     - 0.3268
   * - ff_hot_1v08_rbcb
     - 91.48
     - 94.94
     - 2.068
     - 59.33
     - 10.4
     - 0.6056
     - 0.3152
     - 0.1445
     - 0.1457
     - 16.39
     - 1
     - 0.3037
     - 0.4771
     - 0.2611
     - 10.52
     - 0.3947
   * - ff_hot_1v08_rbcw
     - 91.48
     - 94.94
     - 1.697
     - 65.17
     - 12.2
     - 2.895
     - 0.3152
     - 0.1482
     - 0.1485
     - 16.71
     - 1
     - 0.2625
     - 0.3861
     - 0.3512
     - 2.681
     - 0.1044
   * - ff_hot_1v08_rwcb
     - 91.53
     - 94.98
     - 2.064
     - 61.33
     - 10.93
     - 0.924
     - 0.3152
     - 0.1445
     - 0.1457
     - 16.39
     - 1
     - 0.3037
     - 0.3895
     - 0.2674
     - 13.03
     - 0.1524
   * - ff_hot_1v08_rwcw
     - 91.53
     - 94.98
     - 1.692
     - 66.78
     - 12.69
     - 1.066
     - 0.3152
     - 0.1482
     - 0.1485
     - 16.71
     - 1
     - 0.2625
     - 0.3974
     - 0.3604
     - 4.239
     - 0.04945
   * - ff_hot_1v32_rbcb
     - 91.53
     - 94.8
     - 2.158
     - 60.4
     - 10.38
     - 3.631
     - 0.1809
     - 0.1194
     - 0.1228
     - 15.07
     - 1
     - 0.4202
     - 0.4262
     - 0.2514
     - 7.779
     - 0.2104
   * - ff_hot_1v32_rbcw
     - 91.53
     - 94.8
     - 1.768
     - 66.09
     - 12.2
     - 4.585
     - 0.1809
     - 0.1222
     - 0.1249
     - 15.31
     - 1
     - 0.352
     - 0.2774
     - 0.3419
     - 0.8019
     - 0.1042
   * - ff_hot_1v32_rwcb
     - 91.58
     - 94.85
     - 2.152
     - 62.3
     - 10.87
     - 3.194
     - 0.1809
     - 0.1194
     - 0.1228
     - 15.07
     - 1
     - 0.4202
     - 0.3513
     - 0.2578
     - 10.41
     - 0.05033
   * - ff_hot_1v32_rwcw
     - 91.58
     - 94.85
     - 1.762
     - 67.61
     - 12.63
     - 4.338
     - 0.1809
     - 0.1222
     - 0.1249
     - 15.31
     - 1
     - 0.352
     - 0.3416
     - 0.3497
     - 1.778
     - 0.03518
   * - ff_cold_1v32_rbcb
     - 106.8
     - 108.5
     - 3.331
     - 61.46
     - 10.29
     - 0.6145
     - 0.1508
     - 0.1075
     - 0.09993
     - 9.472
     - 1
     - 0.6841
     - 0.2397
     - 0.2002
     - 1.194
     - 0.2275
   * - ff_cold_1v32_rbcw
     - 106.8
     - 108.5
     - 2.729
     - 66.85
     - 12.03
     - 0.7608
     - 0.1508
     - 0.1095
     - 0.1007
     - 9.638
     - 1
     - 0.5954
     - 0.2507
     - 0.2616
     - 0.007308
     - 0.004527
   * - ff_cold_1v32_rwcw
     - 107
     - 108.7
     - 2.715
     - 67.79
     - 11.93
     - 1.025
     - 0.1508
     - 0.1095
     - 0.1007
     - 9.638
     - 1
     - 0.5954
     - 0.2512
     - 0.264
     - 0.004666
     - 0.001575

High load range
---------------

Every figure below ran with RANGE high.

.. list-table:: make crossings on sources 120946d763fc, 2026-12-25
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - UGF, 500 pF (MHz)
     - PM (deg)
     - GM (dB)
     - Rise, 500 pF (us)
     - Fall, 500 pF (us)
     - Overshoot (%)
     - Start-up (us)
   * - ss_cold_1v32_rwcw
     - 108.8
     - 0.8688
     - 75.21
     - 19.45
     - 0.9014
     - 0.9333
     - 0.0002103
     - 2.27
   * - ss_hot_1v08_rbcb
     - 95.94
     - 0.6494
     - 63.71
     - 20.55
     - 1.185
     - 0.9665
     - 2.046
     - 1.648
   * - ss_hot_1v08_rwcb
     - 95.96
     - 0.6427
     - 68.44
     - 20.51
     - 0.8425
     - 1.009
     - 0.9998
     - 2.063
   * - ss_hot_1v08_rwcw
     - 95.96
     - 0.5311
     - 72.53
     - 22.49
     - 1.094
     - 1.286
     - 0.09232
     - 2.381
   * - ss_cold_1v08_rbcb
     - 106.5
     - 1.01
     - 74.98
     - 16.57
     - 0.7673
     - 0.8666
     - 0.000453
     - 1.737
   * - ss_cold_1v08_rbcw
     - 106.5
     - 0.8358
     - 79.38
     - 17.32
     - 0.9907
     - 1.08
     - 0.0001681
     - 2.069
   * - ss_cold_1v08_rwcb
     - 106.5
     - 1.012
     - 77.5
     - 15.79
     - 0.7874
     - 0.8724
     - 0.0001699
     - 2.169
   * - ff_hot_1v08_rbcb
     - 91.5
     - 0.6775
     - 65.16
     - 18.94
     - 1.681
     - 0.9204
     - 9.539
     - 1.308
   * - ff_hot_1v08_rbcw
     - 91.5
     - 0.559
     - 69.67
     - 20.67
     - 1.326
     - 1.195
     - 3.557
     - 3.316
   * - ff_hot_1v08_rwcb
     - 91.55
     - 0.6714
     - 69.02
     - 18.97
     - 1.278
     - 0.9579
     - 10.01
     - 1.769
   * - ff_hot_1v08_rwcw
     - 91.55
     - 0.5535
     - 72.84
     - 20.68
     - 1.307
     - 1.223
     - 3.468
     - 2.004
   * - ff_hot_1v32_rbcb
     - 91.5
     - 0.7072
     - 66.37
     - 18.57
     - 1.125
     - 0.8896
     - 6.489
     - 3.917
   * - ff_hot_1v32_rbcw
     - 91.5
     - 0.5823
     - 70.67
     - 20.25
     - 1.121
     - 1.154
     - 1.294
     - 4.97
   * - ff_hot_1v32_rwcb
     - 91.55
     - 0.7008
     - 70
     - 18.55
     - 1.136
     - 0.9253
     - 7.002
     - 3.444
   * - ff_hot_1v32_rwcw
     - 91.55
     - 0.5768
     - 73.64
     - 20.21
     - 0.852
     - 1.181
     - 0.991
     - 5.073
   * - ff_cold_1v32_rbcb
     - 106.8
     - 1.094
     - 71.27
     - 17.54
     - 0.6662
     - 0.708
     - 0.000747
     - 1.152
   * - ff_cold_1v32_rbcw
     - 106.8
     - 0.899
     - 74.76
     - 19.23
     - 0.8502
     - 0.8911
     - 0.0003121
     - 1.378
   * - ff_cold_1v32_rwcw
     - 107
     - 0.8974
     - 76.02
     - 18.93
     - 0.8661
     - 0.899
     - 0.0002245
     - 1.844

The worst phase margin with 150 pF and RANGE low, 56.7 deg, and the worst
gain margin, 10.0 dB, are at ss, -40 C, 1.08 V with bcs resistors and
capacitors. The worst unity-gain frequency, 1.63 MHz, is at ss, 125 C,
1.08 V with wcs passives. Every crossing gives one peak of the supply
current in the rising step. The whole screen at ff, 125 C, 1.32 V with bcs
passives latched PASS 10 mV below the settled level and not 10 mV above
(screen = 1, margin 10.01 mV, strobe 4.053 us after TEST, kick 0.41 mV),
from `signoff sim -j 1 --out build/crossings/screen
signoff/crossings/crossings.toml screen --corner ff_hot_1v32_rbcb`, the
screen step of `make crossings`.

Before the repairs recorded in the design review (cases C1 and C2), the
first circuit missed here. At ff, 125 C, 1.32 V with wcs resistors and a
0.15 V reference its gain was 73.6 dB and its unity-gain frequency 1.28 MHz,
and at ff, 125 C with bcs passives its phase margin was 48.9 deg. The fast and
hot case is now held in CI by the project's rows gain_fast_hot, ugf_fast_hot
and pm_fast_hot.
