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

The table holds the worst figure of each row at each corner. It was typed
out by tools/crossings_table.py from the values of `make crossings` of
2026-12-24 on commit fe235fe, where the core ran as its extraction (every
run printed core_extracted = 1) and the bias, gates, strobe buffer and
comparator as schematics. Every figure meets its limit, so no block needed
mending and no crossing was added to the pending list.

.. list-table::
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
   * - ss_cold_1v32_rwcw
     - 120.3
     - 121.7
     - 3.254
     - 69.56
     - 12.08
     - 1.51
     - 0.191
     - 0.1266
     - 0.1103
     - 11.52
     - 1
     - 0.4457
   * - ss_hot_1v08_rbcb
     - 105.6
     - 108.7
     - 2.716
     - 57.6
     - 10.2
     - 0.6051
     - 0.5014
     - 0.1739
     - 0.162
     - 18.94
     - 1
     - 0.2456
   * - ss_hot_1v08_rwcb
     - 105.6
     - 108.7
     - 2.567
     - 63.46
     - 11.15
     - 0.7003
     - 0.5014
     - 0.1739
     - 0.162
     - 18.94
     - 1
     - 0.2456
   * - ss_hot_1v08_rwcw
     - 105.6
     - 108.7
     - 2.082
     - 68.72
     - 12.99
     - 0.9168
     - 0.5014
     - 0.1782
     - 0.166
     - 19.39
     - 1
     - 0.2108
   * - ss_cold_1v08_rbcb
     - 116.6
     - 117.9
     - 3.88
     - 62.67
     - 10.27
     - 0.7062
     - 0.6272
     - 0.1454
     - 0.1345
     - 15.88
     - 1
     - 0.4647
   * - ss_cold_1v08_rbcw
     - 116.6
     - 117.9
     - 3.153
     - 68.01
     - 12.07
     - 0.8313
     - 0.6272
     - 0.1493
     - 0.1381
     - 16.14
     - 1
     - 0.4107
   * - ss_cold_1v08_rwcb
     - 116.6
     - 117.9
     - 3.81
     - 66.09
     - 10.3
     - 0.8822
     - 0.6272
     - 0.1454
     - 0.1345
     - 15.88
     - 1
     - 0.4647
   * - ff_hot_1v08_rbcb
     - 99.51
     - 103
     - 2.753
     - 55.39
     - 10.04
     - 0.6639
     - 0.3152
     - 0.1445
     - 0.1457
     - 16.39
     - 1
     - 0.3037
   * - ff_hot_1v08_rbcw
     - 99.51
     - 103
     - 2.223
     - 62.5
     - 12.04
     - 0.8695
     - 0.3152
     - 0.1482
     - 0.1485
     - 16.71
     - 1
     - 0.2625
   * - ff_hot_1v08_rwcb
     - 99.51
     - 103
     - 2.619
     - 60.94
     - 10.98
     - 0.7609
     - 0.3152
     - 0.1445
     - 0.1457
     - 16.39
     - 1
     - 0.3037
   * - ff_hot_1v08_rwcw
     - 99.51
     - 103
     - 2.129
     - 66.57
     - 12.8
     - 0.9837
     - 0.3152
     - 0.1482
     - 0.1485
     - 16.71
     - 1
     - 0.2625
   * - ff_hot_1v32_rbcb
     - 100.5
     - 103.3
     - 2.837
     - 54.89
     - 9.857
     - 1.04
     - 0.1809
     - 0.1194
     - 0.1228
     - 15.07
     - 1
     - 0.4202
   * - ff_hot_1v32_rbcw
     - 100.5
     - 103.3
     - 2.294
     - 62.03
     - 11.85
     - 1.326
     - 0.1809
     - 0.1222
     - 0.1249
     - 15.31
     - 1
     - 0.352
   * - ff_hot_1v32_rwcb
     - 100.5
     - 103.3
     - 2.704
     - 60.35
     - 10.81
     - 1.148
     - 0.1809
     - 0.1194
     - 0.1228
     - 15.07
     - 1
     - 0.4202
   * - ff_hot_1v32_rwcw
     - 100.5
     - 103.3
     - 2.201
     - 66.08
     - 12.63
     - 1.449
     - 0.1809
     - 0.1222
     - 0.1249
     - 15.31
     - 1
     - 0.352
   * - ff_cold_1v32_rbcb
     - 116.3
     - 117.9
     - 4.16
     - 60.18
     - 9.998
     - 1.202
     - 0.1508
     - 0.1075
     - 0.09993
     - 9.472
     - 1
     - 0.6841
   * - ff_cold_1v32_rbcw
     - 116.3
     - 117.9
     - 3.393
     - 65.86
     - 11.8
     - 1.436
     - 0.1508
     - 0.1095
     - 0.1007
     - 9.638
     - 1
     - 0.5954
   * - ff_cold_1v32_rwcw
     - 116.3
     - 117.9
     - 3.348
     - 68.34
     - 12.01
     - 1.652
     - 0.1508
     - 0.1095
     - 0.1007
     - 9.638
     - 1
     - 0.5954

The worst phase margin, 54.9 deg, and the worst gain margin, 9.86 dB, are at
ff, 125 C, 1.32 V with bcs resistors and capacitors, where the Miller loop
is slowest against the highest unity-gain frequency. The whole screen at that
corner latched PASS 10 mV below the settled level and not 10 mV above
(screen.ok = 1, strobe 4.053 us after TEST, kick 0.41 mV), from `signoff sim
signoff/crossings/crossings.toml screen --corner ff_hot_1v32_rbcb` on the same
commit. A screen at ff, 125 C, 1.08 V with bcs passives also passed (kick
0.39 mV).

Before the repairs recorded in the design review (cases C1 and C2), the
first circuit missed here. At ff, 125 C, 1.32 V with wcs resistors and a
0.15 V reference its gain was 73.6 dB and its unity-gain frequency 1.28 MHz,
and at ff, 125 C with bcs passives its phase margin was 48.9 deg. The fast and
hot case is now held in CI by the project's rows gain_fast_hot, ugf_fast_hot
and pm_fast_hot.
