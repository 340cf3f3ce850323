Design review
=============

The plan of tidbuf was read in three independent passes that had only the
specification and the plan. They worked concrete cases through it by hand,
and a small transfer-function script was used for one of them. No circuit
simulation was part of the review. A second reading of the plan and the
specification added cases S1 and S2. Each case below was then run on the
circuit where its part exists, and the table says which bench or row covers
it now.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - serious
     - A PMOS-input StrongARM resets both outputs to VSS, which is the
       forbidden state of a NAND SR latch. The decision then exists only
       while the strobe is high, and PASS races the strobe's falling edge.
     - A NOR SR latch with idle-low inputs follows the StrongARM and holds
       the decision between strobes. The sequencer stores PASS at the edge
       after the strobe.
     - screen (PASS is read about 0.6 us after each strobe has fallen), and
       comp_offset.
   * - R2
     - serious
     - With only the 2 pF tester pad on VTH, the pair's gate charge at the
       strobe kicks VTH by 10 mV or more toward FAIL, the whole screen margin.
     - 40 pF of cap_cmim on VTH inside tidbuf_comp. Benches model the tester
       as 1 kOhm and 2 pF.
     - screen_kick and comp_kick at every corner (the worst is 0.68 mV in the
       signoff run of 2026-12-24 on commit 2cd0e4f).
   * - R3
     - serious
     - rhigh spans 0.6 to 1.45 of typical Ra over its corners and
       temperature. At 125 C with bcs the inner loop falls to 1.6 GBW
       (phase margin near 44 deg). At -40 C with wcs and the highest GBW the
       band-limiting pole falls to 2.2 to 3 GBW and the Ra-Ca doublet to
       0.42 MHz.
     - ss_hot takes bcs resistors and ff_cold takes wcs resistors with bcs
       capacitors. The loop bench also prints gain margin.
     - loop rows ugf and pm at every corner, 150 and 50 pF, three reference
       levels.
   * - R4
     - serious
     - TEST cleared PASS and DONE only through the synchroniser. With CLK
       stopped while TEST is low the old result stays, and the next screen
       shows it at once.
     - TEST low and RST_N low clear the count, PASS and DONE
       asynchronously. The release is synchronous through two flip-flops.
     - screen (CLK stopped for 1.3 us between two screens), seq_reset and
       the sequencer testbench (make test-seq).
   * - R5
     - serious
     - The kit draws a 2 nm length and 4 nm width error for every device. An
       8 um2 comparator pair at L = 0.13 um gives about 10 mV of 3-sigma
       offset.
     - Comparator pair of 16 um2 each at L = 1 um. Every matched device of
       the buffer has L of at least 1 um.
     - comp_offset and offset, 30 fixed-seed samples at tt.
   * - R6
     - minor
     - The drawn core would have been judged by limits of the project's own.
     - The core's limits are locked, kind analog, with the same corners.
     - Pending until the core is drawn (tidbuf_core on the pending list).
   * - R7
     - minor
     - CLK entered only the digital side, against the rule that benches feed
       clocks through a real source impedance with real edges.
     - CLK, TEST and RST_N are analog sources with 1 ns edges behind 50 Ohm,
       bridged with 1 ns delays that are stated.
     - screen.
   * - R8
     - minor
     - The CI budget counted too few runs.
     - One run of each bench kind and each configuration is timed and
       recorded.
     - The CI time table in the README.
   * - R9
     - minor
     - Three real poles cannot fit the inner loop's complex pair.
     - The model takes a complex pole pair.
     - Pending with the model (model_ugf).
   * - S1
     - serious
     - The count starts at the first CLK edge that samples TEST high. If the
       tester starts CLK only after TEST rises, or releases or pulses RST_N
       while TEST is high, the strobe comes late and a buffer with a 3 us
       time constant passes.
     - The tester must run CLK with RST_N high for two cycles with TEST low
       before TEST rises. The sequencer checks this with an arm register
       that two such edges set, that RST_N clears and that each screen
       consumes. An unarmed screen still strobes and sets DONE, but PASS
       stays 0. A clock that ran, stopped while TEST was low and restarted
       only after TEST rose cannot be seen by logic on that clock, and is
       left to the tester rule.
     - make test-seq (CLK started after TEST rises, RST_N released with TEST
       high) and make test-cosim. The screen rows with a slow buffer wait
       for the model-based sequencer bench (seq_bench, pending).
   * - S2
     - serious
     - With 50 pF at ff_cold an extra lag in the Miller loop can raise the
       Q of the inner pole pair until the loop gain crosses unity again,
       while the phase margin at the first crossing still reads above
       80 deg.
     - pm_deg is the smallest of 180 deg plus the phase at every unity
       crossing, so a loop that rises above unity again reads a small or
       negative margin. The settling steps also run into 50 pF at every
       corner.
     - loop (pm at 50 pF), and the project's rows settle_rise_50p and
       settle_fall_50p. The extracted core's 50 pF settling waits for the
       layout.
