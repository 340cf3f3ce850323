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
     - screen (CLK stopped for 1.3 us between two screens), seq_reset, the
       sequencer testbench (make test-seq) and seq_bench (make test-screen).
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
     - signoff run on signoff/tidbuf_core.toml (drc, lvs, pex and core_pm) in
       CI.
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
     - model_ugf at every corner (worst 4.49%, at ss_hot, in the model
       bench's run on commit 5a358da).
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
       high), make test-cosim, and seq_bench (make test-screen), where the
       model of a part with a 3 us time constant, strobed 12 us after TEST
       rises on a clock started late, leaves PASS low.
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
       settle_fall_50p, all on the extracted core.

Review of the first circuit
---------------------------

The first circuit was run at eight crossing corners of the ranges, its loop
gain was measured a second way, and its cells, decks, logic and documents
were read as at a design review. Each case was then run again on the mended
circuit. The figures below come from `signoff run signoff/tidbuf.toml` of
2026-12-24 on commit fe235fe, with the core extracted, and from `make
crossings` on the same commit (see the crossing runs document).

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - C1
     - serious
     - At ff, 125 C, wcs resistors and 0.15 V the input pair had 80 mV of
       Vds against 146 mV of Vdsat. The gain fell to 75 dB and the
       unity-gain frequency with 150 pF to 1.30 MHz at 1.08 V and 1.05 MHz
       at 1.32 V. At ff, 125 C with bcs passives and 0.35 V the phase margin
       was 49.6 to 50.2 deg.
     - The pair's NWell is on VDD, so the body effect lifts its source above
       the fold nodes. The stage-two mirror MN22/MN23 was widened to 16 x 2
       um, because in triode at ff and 125 C it shunted Ra and cut the phase
       margin. Now 99.5 dB, 2.62 MHz and 60.4 deg at the fast and hot rows
       (extracted), and 54.9 deg worst at the crossings, with bcs passives
       at 1.32 V (extracted).
     - Project rows gain_fast_hot, ugf_fast_hot and pm_fast_hot (ff, 125 C,
       1.08 and 1.32 V), gain_levels at 0.15 and 0.35 V at every corner, and
       make crossings.
   * - C2
     - serious
     - At ss_hot with 0.15 V out, MN3 had 150 mV of Vds against 158 mV and
       the load cascode MP6 188 mV against 203 mV, while MP4 below it had
       74 mV to spare.
     - The vbpc replica's triode device MPB went from 2 to 6 um, so the load
       mirror keeps its own saturation voltage and MP6 the rest. MP5, MP6 and
       the replica MPA went to 8 x 1 um for a lower saturation voltage. MP6
       now has 80 mV to spare at ss_hot. MN3 is judged by the loop rows at
       0.15 V (see P2).
     - loop rows at 0.15 V at every corner, gain_levels.
   * - C3
     - serious
     - The NOR latch kept the last decision, or its power-up state, between
       screens, so a strobe that never arrived left PASS to a stale state.
     - TESTB, from an inverter inside tidbuf_comp, is a third input on the Q
       side of the NOR latch, so DECISION is low while TEST is low. SET and
       RESET keep equal loads.
     - comp_cleared at every corner (TEST low clears a held PASS), and the
       faults strobe_cut (screen_tt) and latch_clear_cut (comp_cleared).
   * - C4
     - serious
     - The screen showed a settled part passing and a high threshold
       failing, but never a slow part failing. With the old 0.95 us wait a
       slow part also started the screen near its threshold and passed.
     - TEST is held low for 9 us before the first screen, and a screen whose
       output starts more than 2 mV from its low level fails. The fault
       vbp_mirror_ratio draws the bias copy MN1 at a tenth of its ratio. That
       part settles in 4.6 us and is 10.9 mV short at the strobe at tt, so
       PASS stays low. The design was not slowed.
     - [[fault]] vbp_mirror_ratio on screen_tt, in CI.
   * - C5
     - minor
     - comp_offset ran at 0.25 V only, gain margin was held by no row, the
       kick figure differed between documents, and the noise figure left out
       IREF's noise without saying so.
     - comp_offset_high at 0.35 V (3.21 mV, 3 sigma of 30), the row
       gain_margin of at least 8 dB (10.25 dB worst), one kick figure
       (0.68 mV, the worst of comp_kick and screen_kick), and the README
       states that the noise row leaves out IREF.
     - comp_offset_high and gain_margin in CI.

Review of the plan's changes
----------------------------

The plan's sections on headroom, screen integrity, the drawn core and the
model were read with the specification and the first circuit, working cases
by hand and with one small loop script.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - P1
     - serious
     - Fold nodes that track the pair's source cannot give the pair headroom
       at ff, 125 C, 0.15 V and still feed the fold cascodes at ss_cold with
       0.35 V in.
     - The pair's source is raised where it is low, by the body effect of a
       VDD well. The tail keeps 257 mV of Vsd at ss_cold, 0.35 V, 1.08 V.
     - The fast and hot rows, loop at ss_cold with 0.35 V, and make
       crossings (slow and cold at 1.32 V too).
   * - P2
     - serious
     - A 50 mV saturation margin for M3 at 0.15 V out needs 100 mV of
       saturation voltage, which no size gives above 27 C.
     - No fixed margin for M3. The loop rows at 0.15 V judge it.
     - ugf, pm and gain_levels at 0.15 V.
   * - P3
     - serious
     - A pair whose bulk is its tail, in one NWell with MP0, would
       forward-bias MP0's source junction, and LVS fails on one of the bulks.
     - The pair's bulk is VDD, so the pair, its dummies and MP0 share one
       VDD well.
     - lvs of tidbuf_core.
   * - P4
     - serious
     - A slew limit on the model's output winds up the dominant integrator.
     - The model clamps the current into its dominant integrator.
     - seq_bench, where the tt model settles before the strobe and passes,
       and model_settle_rise and model_settle_fall at every corner.
   * - P5
     - serious
     - An arm register that powers up set, with RST_N never pulsed, lets a
       clock started after TEST rises strobe late, and a slow part passes.
     - The tester procedure starts with RST_N low after power-up (README).
       The sequencer testbench keeps the unreset case as a known miss,
       counted apart from its failures.
     - make test-seq (100 passed, 1 known miss), seq_testbench and
       seq_bench (64 checks, 1 known miss).
   * - P6
     - minor
     - A comparator bench that leaves TEST low reads FAIL at every trial.
     - comp_offset, comp_resolve and strobe_edge drive TEST high behind
       50 Ohm, and the trip search fails when it never sees both verdicts.
     - comp_offset, comp_resolve, and make test-comp (a stuck output and a
       bench with TEST left low are both refused).
   * - P7
     - minor
     - Ten fingers per pair device make five units each, so one row cannot
       be common-centroid.
     - Two rows of 12 fingers, BAABBAABBA and ABBAABBAAB, ten units per
       device with a dummy at each end.
     - lvs of tidbuf_core, and offset on the extracted core (1.43 mV).
   * - P8
     - minor
     - Benches share no results, so the model bench must run the transistor
       step itself.
     - The model bench runs the AC sweep and the step at each corner.
     - The model bench's time in the CI table of the README.

Review of the drawn design
--------------------------

The signed-off design was read again as at a design review, its model was
run against the transistors on cases the project did not test, and the core
ran at crossing corners. The cases below that concern the circuit are
mended. D2, D3 and H4 concern the model and H2 the high range's screen; they
are not mended yet, and the high range's screen stands in signoff/pending as
screen_high. H3 concerns the drawn top cell, which is not drawn yet. The
figures of the fixes come from `signoff run signoff/tidbuf.toml` on commit
e32a112 (extracted core) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - D1
     - serious
     - The fold sinks carried 6 uA against the 8 uA tail. On the rising
       200 mV step a fold node rose to 0.74 V, the input device went into
       triode, the load mirror turned off, and VOUT overshot 8.5% at tt and
       about 12% at ss_hot.
     - The sinks carry 10 uA, 1.25 times the tail, with the cascodes and
       the load mirror scaled to keep their densities. With the fold no
       longer overloading, the first stage slewed at its full rate and the
       overshoot rose to 20 to 25%, because M30 then needs about 200 uA and
       v1 must swing back through Cm. A rising-slew helper in stage three
       and an output current of 98 uA (M30 at 7.5 times MP21) supply it.
       The noise at ss_hot is 20.1 uVrms, and the gain at ss_cold, 0.35 V,
       1.08 V is 113.6 dB, so the fold keeps its headroom there.
     - overshoot_rise and overshoot_fall at every corner with 150 and
       50 pF (worst 1.90% and 0.23%, ff_cold, 150 pF), overshoot_high at
       500 pF, noise, gain_levels.
   * - D4
     - serious
     - The planted slow part vbp_mirror_ratio rang and was rejected by
       0.9 mV only, and the screen printed no margin.
     - The screen prints VOUT less VTH at the strobe as margin_mv. A new
       slip, tail_width_length (the tail's width and length swapped), is
       60 to 69 mV short at the strobe at every corner. vbp_mirror_ratio
       is 1.3 mV short at tt and passes there after the fold repair, so it
       is now held to the screen at every corner, where ss_hot (14 mV
       short) and ss_cold (26 mV) reject it. Its comments say so.
     - screen_margin at every corner (worst 10.01 mV), [[fault]]
       tail_width_length on screen_tt, [[fault]] vbp_mirror_ratio on
       screen. The four-corner figures of both faults are from
       `signoff sim` on copies of commit e32a112 with each patch applied.
   * - D5
     - minor
     - The documents named a run made before the leaf schematics were
       redrawn, so the comparator's offset read 3.53 mV against 2.75 mV.
     - The datasheet's tables are typed out from runs on commit e32a112,
       the last commit that changed a circuit, deck or script, and the
       README quotes the same runs.
     - tools/datasheet.py, with the runs named in the datasheet.
   * - D6
     - minor
     - The step plot spanned 18 us, so no edge's settling could be seen.
     - The step plot shows each edge from 0.2 us before to 2.5 us after,
       against its 1% band, at 150 and 50 pF, at 500 pF in the high range
       and for the model.
     - doc/datasheet_step.png.
   * - H1
     - serious
     - A plate behind an open switch floats in silicon. Ca2 switched at its
       VSS plate would rise to v2's level and move VOUT by 13 to 36 mV when
       RANGE rose, and ngspice's operating point hides it.
     - Ca2 keeps its VSS plate and is switched at its Ra-Ca plate. Both off
       plates are held at replica levels: V1REP and V2REP come from a
       scaled copy of stages two and three closed on itself, within 1 mV of
       v1. The Cm2 switch has equal PMOS and NMOS widths, so its gate
       feedthrough cancels. The range bench starts from a supply ramp.
     - range_glitch and range_recover at every corner, both edges (worst
       0.90 mV, ff_cold, and back within 1 mV at once).
   * - H5
     - minor
     - On a 500 pF line the low range has 18 to 48 deg of phase margin, so
       a RANGE that settles after the supply rings the line at power-up.
     - The datasheet states that RANGE must be valid when the supply comes
       up. Start-up with RANGE high into 500 pF is a row.
     - startup_high at every corner (worst 2.09 us, ss_hot).
