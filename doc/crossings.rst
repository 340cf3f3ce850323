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
on sources ce19b2e06ed5, 2026-12-25, where the core ran as its extraction
(every run printed core_extracted = 1) and the bias, gates, strobe buffer
and comparator as schematics. The signoff sim of the blocks ended with two
rows missed, so `make crossings` stopped there, and its screen and table
steps were then run by hand with the same commands.

Every figure meets its limit except the rising overshoot at 125 C, against
5%: into 150 pF with RANGE low it is 12.7 to 14.5% at ff with bcs
capacitors, 6.1 to 6.4% at ff with bcs resistors and wcs capacitors, and
6.2% at ss, 1.08 V with bcs passives; into 500 pF with RANGE high it is 8.1
to 10.4% at ff with bcs capacitors. During that slew M3 falls to about
12 uA, just above the 10 uA where the slew helper fires, and the inner loop
recovers late. The miss stands on the pending list as crossings_overshoot,
and the design failures document records its cause and the three attempts
made. The class-AB output stage of a later revision replaces the helper.

.. list-table:: make crossings on sources ce19b2e06ed5, 2026-12-25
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
     - 109.6
     - 111.6
     - 2.679
     - 72.97
     - 13.42
     - 1.424
     - 0.191
     - 0.1266
     - 0.1103
     - 11.52
     - 1
     - 0.4457
     - 0.2705
     - 0.2892
     - 0.005817
     - 0.003504
   * - ss_hot_1v08_rbcb
     - 95.85
     - 99.84
     - 2.095
     - 64.56
     - 12.07
     - 1.263
     - 0.5014
     - 0.1739
     - 0.162
     - 18.94
     - 1
     - 0.2456
     - 0.4585
     - 0.3197
     - 6.235
     - 0.03116
   * - ss_hot_1v08_rwcb
     - 95.85
     - 99.84
     - 2.051
     - 67.38
     - 12.74
     - 1.682
     - 0.5014
     - 0.1739
     - 0.162
     - 18.94
     - 1
     - 0.2456
     - 0.4328
     - 0.3112
     - 3.933
     - 0.01404
   * - ss_hot_1v08_rwcw
     - 95.85
     - 99.84
     - 1.671
     - 71.74
     - 14.59
     - 1.856
     - 0.5014
     - 0.1782
     - 0.166
     - 19.39
     - 1
     - 0.2108
     - 0.4744
     - 0.4138
     - 0.1319
     - 0.01156
   * - ss_cold_1v08_rbcb
     - 107.7
     - 109.5
     - 3.124
     - 67.5
     - 12.17
     - 1.105
     - 0.6272
     - 0.1454
     - 0.1345
     - 15.88
     - 1
     - 0.4647
     - 0.2254
     - 0.2392
     - 1.095
     - 0.00999
   * - ss_cold_1v08_rbcw
     - 107.7
     - 109.5
     - 2.551
     - 71.75
     - 13.99
     - 1.273
     - 0.6272
     - 0.1493
     - 0.1381
     - 16.14
     - 1
     - 0.4107
     - 0.2499
     - 0.3091
     - 0.01006
     - 0.008118
   * - ss_cold_1v08_rwcb
     - 107.7
     - 109.5
     - 3.084
     - 69.59
     - 11.94
     - 1.506
     - 0.6272
     - 0.1454
     - 0.1345
     - 15.88
     - 1
     - 0.4647
     - 0.236
     - 0.2423
     - 3.639
     - 0.004695
   * - ff_hot_1v08_rbcb
     - 92.1
     - 96.82
     - 2.179
     - 63.47
     - 11.84
     - 0.8375
     - 0.3152
     - 0.1445
     - 0.1457
     - 16.39
     - 1
     - 0.3037
     - 0.4832
     - 0.2833
     - 13.96
     - 0.02668
   * - ff_hot_1v08_rbcw
     - 92.1
     - 96.82
     - 1.771
     - 68.77
     - 13.84
     - 0.951
     - 0.3152
     - 0.1482
     - 0.1485
     - 16.71
     - 1
     - 0.2625
     - 0.5099
     - 0.4011
     - 6.076
     - 0.02285
   * - ff_hot_1v08_rwcb
     - 92.09
     - 96.8
     - 2.134
     - 66.38
     - 12.49
     - 1.246
     - 0.3152
     - 0.1445
     - 0.1457
     - 16.39
     - 1
     - 0.3037
     - 0.4366
     - 0.287
     - 12.69
     - 0.01169
   * - ff_hot_1v08_rwcw
     - 92.09
     - 96.8
     - 1.741
     - 70.95
     - 14.33
     - 1.409
     - 0.3152
     - 0.1482
     - 0.1485
     - 16.71
     - 1
     - 0.2625
     - 0.3682
     - 0.3873
     - 4.4
     - 0.009425
   * - ff_hot_1v32_rbcb
     - 91.85
     - 96.5
     - 2.262
     - 63.07
     - 11.68
     - 0.2329
     - 0.1809
     - 0.1194
     - 0.1228
     - 15.07
     - 1
     - 0.4202
     - 0.467
     - 0.2665
     - 14.48
     - 0.02626
   * - ff_hot_1v32_rbcw
     - 91.85
     - 96.5
     - 1.838
     - 68.46
     - 13.68
     - 3.187
     - 0.1809
     - 0.1222
     - 0.1249
     - 15.31
     - 1
     - 0.352
     - 0.4935
     - 0.3826
     - 6.41
     - 0.02256
   * - ff_hot_1v32_rwcb
     - 91.83
     - 96.48
     - 2.215
     - 66.11
     - 12.29
     - 0.877
     - 0.1809
     - 0.1194
     - 0.1228
     - 15.07
     - 1
     - 0.4202
     - 0.4236
     - 0.2727
     - 13.15
     - 0.01129
   * - ff_hot_1v32_rwcw
     - 91.83
     - 96.48
     - 1.807
     - 70.71
     - 14.14
     - 1.03
     - 0.1809
     - 0.1222
     - 0.1249
     - 15.31
     - 1
     - 0.352
     - 0.3549
     - 0.3693
     - 4.643
     - 0.009143
   * - ff_cold_1v32_rbcb
     - 109.2
     - 111.4
     - 3.425
     - 66.17
     - 11.82
     - 0.6024
     - 0.1508
     - 0.1075
     - 0.09993
     - 9.472
     - 1
     - 0.6841
     - 0.2357
     - 0.2076
     - 3.588
     - 0.00886
   * - ff_cold_1v32_rbcw
     - 109.2
     - 111.4
     - 2.801
     - 70.63
     - 13.64
     - 0.7421
     - 0.1508
     - 0.1095
     - 0.1007
     - 9.638
     - 1
     - 0.5954
     - 0.2188
     - 0.2706
     - 0.8829
     - 0.007183
   * - ff_cold_1v32_rwcw
     - 109.2
     - 111.4
     - 2.775
     - 72.26
     - 13.37
     - 1.096
     - 0.1508
     - 0.1095
     - 0.1007
     - 9.638
     - 1
     - 0.5954
     - 0.2221
     - 0.2727
     - 0.005834
     - 0.003318

High load range
---------------

Every figure below ran with RANGE high.

.. list-table:: make crossings on sources ce19b2e06ed5, 2026-12-25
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
     - 109.6
     - 0.8941
     - 81.18
     - 20.12
     - 0.9341
     - 0.9555
     - 0.000229
     - 2.591
   * - ss_hot_1v08_rbcb
     - 95.91
     - 0.7123
     - 72.24
     - 22
     - 1.533
     - 1.227
     - 1.844
     - 2.424
   * - ss_hot_1v08_rwcb
     - 95.91
     - 0.6848
     - 76.01
     - 21.92
     - 1.281
     - 1.116
     - 0.00119
     - 2.983
   * - ss_hot_1v08_rwcw
     - 95.91
     - 0.5581
     - 78.98
     - 24.01
     - 1.507
     - 1.392
     - 0.0004246
     - 3.251
   * - ss_cold_1v08_rbcb
     - 107.7
     - 1.074
     - 85.33
     - 16.47
     - 0.9351
     - 0.8971
     - 0.001655
     - 2.068
   * - ss_cold_1v08_rbcw
     - 107.7
     - 0.8763
     - 88.02
     - 17.53
     - 1.14
     - 1.109
     - 0.0009749
     - 2.35
   * - ss_cold_1v08_rwcb
     - 107.7
     - 1.06
     - 87.54
     - 14.93
     - 0.8347
     - 0.8938
     - 0.0003279
     - 2.661
   * - ff_hot_1v08_rbcb
     - 92.13
     - 0.7389
     - 70.32
     - 19.76
     - 1.553
     - 1.14
     - 10.36
     - 1.976
   * - ff_hot_1v08_rbcw
     - 92.13
     - 0.5992
     - 74.35
     - 21.74
     - 1.712
     - 1.379
     - 4.439
     - 2.144
   * - ff_hot_1v08_rwcb
     - 92.12
     - 0.7119
     - 74.14
     - 20.04
     - 1.096
     - 1.03
     - 8.104
     - 2.536
   * - ff_hot_1v08_rwcw
     - 92.12
     - 0.5806
     - 77.24
     - 21.89
     - 1.051
     - 1.293
     - 1.947
     - 2.757
   * - ff_hot_1v32_rbcb
     - 91.81
     - 0.766
     - 69.99
     - 19.2
     - 1.494
     - 1.087
     - 10.41
     - 1.633
   * - ff_hot_1v32_rbcw
     - 91.81
     - 0.6213
     - 74.04
     - 21.11
     - 1.648
     - 1.316
     - 4.469
     - 1.74
   * - ff_hot_1v32_rwcb
     - 91.8
     - 0.7387
     - 73.93
     - 19.48
     - 1.047
     - 0.9814
     - 8.057
     - 2.158
   * - ff_hot_1v32_rwcw
     - 91.8
     - 0.6025
     - 77.02
     - 21.27
     - 1.001
     - 1.234
     - 1.877
     - 2.325
   * - ff_cold_1v32_rbcb
     - 109.1
     - 1.147
     - 75.95
     - 18.39
     - 0.6012
     - 0.725
     - 0.001615
     - 1.367
   * - ff_cold_1v32_rbcw
     - 109.1
     - 0.9366
     - 78.66
     - 20.19
     - 0.874
     - 0.9042
     - 0.001003
     - 1.559
   * - ff_cold_1v32_rwcw
     - 109.1
     - 0.9274
     - 80.46
     - 19.56
     - 0.8806
     - 0.9066
     - 0.0002592
     - 2.2

The worst phase margin with 150 pF and RANGE low, 63.1 deg, and the worst
gain margin, 11.7 dB, are at ff, 125 C, 1.32 V with bcs resistors and
capacitors, where the Miller loop is slowest against the highest unity-gain
frequency. The worst unity-gain frequency, 1.67 MHz, is at ss, 125 C,
1.08 V with wcs passives. The whole screen at ff, 125 C, 1.32 V with bcs
passives latched PASS 10 mV below the settled level and not 10 mV above
(screen = 1, margin 10.03 mV, strobe 4.053 us after TEST, kick 0.41 mV),
from `signoff sim -j 1 --out build/crossings/screen
signoff/crossings/crossings.toml screen --corner ff_hot_1v32_rbcb`, the
screen step of `make crossings`.

Before the repairs recorded in the design review (cases C1 and C2), the
first circuit missed here. At ff, 125 C, 1.32 V with wcs resistors and a
0.15 V reference its gain was 73.6 dB and its unity-gain frequency 1.28 MHz,
and at ff, 125 C with bcs passives its phase margin was 48.9 deg. The fast and
hot case is now held in CI by the project's rows gain_fast_hot, ugf_fast_hot
and pm_fast_hot.
