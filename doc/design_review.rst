Design review
=============

The plan of tidbuf was read in three independent passes that had only the
specification and the plan. They worked concrete cases through it by hand,
and a small transfer-function script was used for one of them. No circuit
simulation was part of the review. A second reading of the plan and the
specification added cases S1 and S2. Each case below was then run on the
circuit where its part exists, and the table says which bench or row covers
it now. The failing cases describe the circuit of their time. The figures
of the fixes and of the covering runs come from run [A] of the datasheet,
`signoff run signoff/tidbuf.toml` on sources 120946d763fc, 2026-12-25 (core
extracted), and from `make crossings` on the same sources, unless a row
says otherwise.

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
     - screen_kick and comp_kick at every corner (worst 0.68 mV, ff_cold).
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
     - model_ugf at every corner (worst 0.96%, at ss_hot).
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
circuit, and the present circuit is judged by the same rows (see the
first table for the runs, and the crossing runs document).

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
       margin (stage two has since moved to VSS, see K3). Now 91.5 dB,
       2.06 MHz and 61.3 deg at the fast and hot rows, and 56.7 deg and
       10.0 dB worst at the crossings (extracted).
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
       then had 80 mV to spare at ss_hot, which was not measured again
       after stage two moved to VSS. MN3 is judged by the loop rows at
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
       part was then 10.9 mV short at the strobe at tt, so PASS stayed low.
       The design was not slowed.
     - [[fault]] vbp_mirror_ratio on screen at every corner, in CI (see
       D4).
   * - C5
     - minor
     - comp_offset ran at 0.25 V only, gain margin was held by no row, the
       kick figure differed between documents, and the noise figure left out
       IREF's noise without saying so.
     - comp_offset_high at 0.35 V (2.59 mV, 3 sigma of 30), the row
       gain_margin of at least 8 dB (10.2 dB worst), one kick figure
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
       VDD well. The tail kept 257 mV of Vsd at ss_cold, 0.35 V, 1.08 V,
       when the fix was made.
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
     - make test-seq (102 passed, 1 known miss), seq_testbench and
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
     - lvs of tidbuf_core, and offset on the extracted core (1.85 mV).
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
figures of the covering runs come from run [A] (see the first table)
unless a row says otherwise.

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
       v1 must swing back through Cm. The class-AB stage's pull-ups now
       supply it (MPU from the translinear loop and the slew pull-up MP31,
       see D9). The noise at ss_hot is 20.2 uVrms, and the gain at 0.15 and
       0.35 V is at least 95.9 dB at every corner, so the fold keeps its
       headroom.
     - overshoot_rise and overshoot_fall at every corner with 150 and
       50 pF (worst 1.16%, ff_cold, 150 pF, rising, and 0.18% falling),
       overshoot_high at 500 pF, noise, gain_levels.
   * - D4
     - serious
     - The planted slow part vbp_mirror_ratio rang and was rejected by
       0.9 mV only, and the screen printed no margin.
     - The screen prints VOUT less VTH at the strobe as margin_mv. A new
       slip, tail_width_length (the tail's width and length swapped), is
       118 mV short at the strobe at tt. vbp_mirror_ratio was 1.3 mV short
       at tt after the fold repair, so it is held to the screen at every
       corner, where it is now 77 to 138 mV short.
     - screen_margin at every corner (worst 10.01 mV), [[fault]]
       tail_width_length on screen_tt, [[fault]] vbp_mirror_ratio on
       screen. The faults' figures are the margin_mv of their runs in
       run [A].
   * - D5
     - minor
     - The documents named a run made before the leaf schematics were
       redrawn, so the comparator's offset read 3.53 mV against 2.75 mV.
     - The datasheet's tables are typed out from named runs, and the
       README quotes the same runs. Each run is named by its command, the
       digest of the sources that it read and its date, and a document
       whose digest differs from the tree fails a test (see D7).
     - tools/datasheet.py, with the runs named in the datasheet, and
       tests/test_staleness.py.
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
     - Ca2 keeps its VSS plate and is switched at its Ra-Ca plate, and in
       the low range it follows RAC through a 220 kOhm bar, so it joins at
       the level of RAC itself. The free plate of Cm2 is held at V1REP
       through a 110 kOhm bar, which keeps Cm2 out of the replica loop.
       V1REP comes from a copy of one finger of stage two whose own v2 node
       is held near v2 by MRZ at M3's current density, and it sits 0.1 to
       11.0 mV above v1 (an operating point of the extracted core, run by
       hand from the settle decks of run [A]). No replica of v2 is needed. The Cm2 switch has equal
       PMOS and NMOS widths (8 um each), so its gate feedthrough cancels at
       the new level of v1. The range bench starts from a supply ramp.
     - range_glitch and range_recover at every corner, both edges, with
       the hold settled: back within 1 mV in 0.43 us, but a rising RANGE
       moves VOUT by 6.96 mV at ss_cold, and range_glitch is pending.
   * - H5
     - minor
     - On a 500 pF line the low range has 18 to 48 deg of phase margin, so
       a RANGE that settles after the supply rings the line at power-up.
     - The datasheet states that RANGE must be valid when the supply comes
       up. Start-up with RANGE high into 500 pF is a row.
     - startup_high at every corner (worst 2.54 us, ss_cold).

Review of the design with its high load range
---------------------------------------------

The design with its high load range was read again as at a design review,
its netlists and waveforms were examined at the four corners, and the core
ran at ten crossing corners outside CI in both load ranges, where every row
was met. The cases below are mended in this revision, D9 and D11 by the
class-AB output stage. The figures come from run [A] (see the first table)
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - D7
     - serious
     - The README and the datasheet quoted a run of an earlier circuit and
       said that later changes touched no circuit, while Cm had grown from
       5.6 to 6.9 pF and the helper's follower had been widened since. The
       worst unity-gain frequency read 2.14 MHz against 1.72 MHz, the phase
       margin 65.1 against 69.8 deg, the rising settling 0.44 against
       0.51 us and the offset 1.82 against 1.75 mV. The crossing runs were
       two circuits old and had no high range.
     - Every document names its runs by command, by a 12-digit digest of
       the folders that the runs read (cells, spice, layout, benches, rtl
       and signoff, printed by tools/source_digest.py) and by date. Every
       table and curve was typed out again from runs of the delivered
       circuit.
     - tests/test_staleness.py in ``make test``, which fails a document
       whose stamp differs from the digest of the tree, that names a run by
       a commit or that lacks a stamp where one is required, and which
       must reject the planted stale table
       tests/cases/stale_datasheet_tables.rst.
   * - D8
     - minor
     - The replica loop of the range cell, then a copy of stages two and
       three closed on itself, is a feedback amplifier whose stability no
       bench showed. A review run found it stable (61 to 139 deg of phase
       margin with RANGE low and 74 to 78 deg with RANGE high, and a 0.5 uA
       kick on V1REP back within 2% in 0.44 to 0.65 us with up to 11.5%
       overshoot at 125 C). The replica is now a loop of its own (see H1).
     - The replica bench steps 0.5 uA into V1REP after the buffer has
       settled from a supply ramp, with Cm2 on it through its hold in the
       low range. The rows replica_settle (within 2% of the move in at most
       1 us) and replica_overshoot (at most 15%) hold it in both ranges.
     - replica_settle and replica_overshoot at every corner, both ranges
       (worst 0.66 us and 0.12%, both at ss_hot with RANGE low).
   * - D10
     - serious
     - The buffer amplified supply ripple from about 3 to 20 MHz. The
       closed-loop gain from VDD to VOUT with 150 pF peaked at +3.1 dB at tt
       (near 9 MHz), +3.05 dB at ss_hot and +5.3 dB at ff_cold (near
       21 MHz), in the band where the chip's switching regulators put their
       ripple, and no row or curve showed it.
     - Stage two is referred to VSS (see K3). The rows psrr_peak and
       psrr_peak_high hold the largest gain from VDD to VOUT from 10 Hz to
       100 MHz at 0 dB (stretch -10 dB), with 150 pF and RANGE low and with
       500 pF and RANGE high, and psrr_100k holds the gain at 100 kHz at
       -30 dB. The datasheet shows the supply rejection, the output
       impedance and the response to a 100 uA load step.
     - psrr_peak, psrr_peak_high and psrr_100k at every corner (worst
       -23.8 dB at ff_cold, -25.0 dB with 500 pF and -35.0 dB at 100 kHz
       at ss_hot), and the curves of run [D] of the datasheet.
   * - D12
     - minor
     - With RANGE low on a 500 pF line the phase margin fell to 47.9 deg at
       ff, 125 C, 1.08 V (55.5 deg at tt), and with RANGE high on 50 pF it
       was 85 deg. The datasheet gave the range rule but not what a wrong
       setting costs.
     - The load range section of the datasheet states both cases with
       their run.
     - Run [E] of the datasheet, outside the sign-off: with RANGE low on
       500 pF, 38.1 deg at ss_hot (39.5 deg at tt) and 35.6 deg at ff,
       125 C, 1.08 V; with RANGE high on 50 pF, 83.8 deg at worst.

   * - D9
     - serious
     - The rising-slew helper was an on/off relaxation loop. Into 150 pF at
       tt and ff_cold it fired three times in about 165 ns with 258 to
       300 uA spikes from the supply, while M3 swung between 0.5 and 78 uA,
       and the class-A 105 uA in M3 and M30 had been added to cover it.
     - The helper is gone. Stage three is class AB: a translinear loop
       (MA, MB, MD, MPU) drives a pull-up from v2 whose current rises
       continuously as M3's falls, and the slewing current comes from MP31,
       AC-coupled from a follower of v2 and degenerated by RS31.
     - slew_peaks at every corner with 150 and 50 pF: one peak at every
       corner, 150 and 50 pF.
   * - D11
     - minor
     - The output stage took 105 of the 186 uA (FOM 1,620 MHz pF / mW at
       tt), and the replica's 16 uA was spent for nothing with RANGE high.
     - M3 and M30 idle near 30 and 21 uA, the replica takes 6 uA and the
       bias copies 10 uA, so the buffer draws 114.4 uA at tt in both
       ranges (FOM 2,590 MHz pF / mW). The replica stays powered in both
       ranges (K7).
     - supply_budget and supply_budget_high at tt (114.4 uA against
       120 uA). The stretch rows at 100 uA are missed.
   * - D13
     - minor
     - With TEST low since power-up, RST_N pulsed without a clock left
       STROBE, PASS and DONE unknown in the sequencer's RTL.
     - The clears are combined in always_comb, which runs at time zero.
     - seq_reset, power-up case (0 unknown outputs).
   * - D14
     - minor
     - The datasheet allowed 100 uA sourced at ff, 125 C, where VOUT falls
       out of regulation, and the range bench raised RANGE before Cm2's
       hold settled.
     - Both stated as run; RANGE rises at 80 us.
     - range_glitch, pending at 6.96 mV.
   * - D15
     - minor
     - The documents named only ff transistors where a held 100 uA sourced
       load fails at 125 C; tt transistors fail its phase margin too, a
       corner neither CI nor make crossings runs.
     - Stated for tt and ff.
     - crossings_pm_load, pending.

Review of the plan for the output stage and supply rejection
------------------------------------------------------------

The plan for the output stage, the supply current and the supply rejection
was read with the specification, the plan and the netlists of the design
with its high load range, working the cases by hand and with a linear model
of the three stages that matched the measured supply rejection at 10 kHz,
100 kHz and 1 MHz within 0.2 dB. The plan was mended from each finding. K3
was built with stage two on VSS, and the other findings with the class-AB
output stage.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - K3
     - serious
     - With the stage-two device referred to VDD and Cm from v1 to VOUT,
       VOUT followed VDD above the crossover. The transfer rose as
       f / GBW, flattened at 0 dB and peaked with the inner pole pair, so no
       change of the output stage alone could bring psrr_peak below 0 dB.
       In closed loop with AC on VDD, v1 followed VDD at -0.08 dB at
       100 kHz and +0.04 dB at 1 MHz (tt, schematic core).
     - Stage two is an NMOS common-source device MN21 (8 x 4 um in four
       fingers, about 20 uA) with its source on VSS, the PMOS mirror MP22,
       MP23 as its load and MN24 as a 20 uA load from VBN on v2. v1 now
       sits 0.41 V (ff_cold) to 0.50 V (ss) above VSS. M30 takes v1
       through Cc (about 4 pF) and its DC level from the diode MPR through
       RB (about 1.1 MOhm), so the coupling corner sits near 30 kHz, far
       below GBW / 20.
     - psrr_peak at every corner (worst -23.8 dB at ff_cold, against +3.1
       to +5.3 dB before), psrr_100k (-35.0 dB, against -27.6 dB at tt
       before), and every earlier row of both configurations in run [A].
   * - K1
     - serious
     - With stage three at 25 uA and M3 as drawn (44 x 0.25 um), gm3 fell
       to about 0.5 mS and wA to 3.1 GBW at tt. Raising Ra alone cannot
       help, since wA wB = gm2 gm3 / (CL Cp2) does not depend on Ra.
     - M3 is 12 x 0.13 um at 30 uA (0.5 mS with about 6 fF of gate), so
       Cp2 shrank with gm3. Ra rose three times to 210 kOhm and Ca fell to
       0.66 pF, which keeps the Ra-Ca doublet near 1.1 MHz. Stage two stays
       at 41 uA; a wider MN21 was tried for gm2 and lost the gain at ff,
       125 C (doc/failures.rst). The capacitors that drive the pull-ups
       hang on a follower of v2, not on v2.
     - pm, gain_margin, pm_fast_hot and core_pm at every corner (worst
       62.7 deg and 10.2 dB), and make crossings.
   * - K2
     - serious
     - M30 on v1 cannot be the class-AB pull-up. At DC stage two pins M30
       at its quiescent current, so a held 100 uA sourced load would turn
       M3 off and leave about 28 deg of phase margin.
     - The pull-up MPU is driven from v2 by the translinear loop, so it
       carries a sourced load beyond M30's current with the gm of a single
       device at that current; CF couples fast steps of v2's follower onto
       its gate. A source resistor on MPU was tried and cost the margin
       under a held load (doc/failures.rst).
     - pm_load at tt and ss_hot, sourced and sunk (worst 61.0 deg), the
       overshoot rows and slew_peaks.
   * - K4
     - serious
     - The helper's spikes were 55 to 60 ns apart, the inner pair's period,
       so a plain count of maxima also counts the ringing of a continuous
       drive.
     - benches/post/slewpeaks.py counts a maximum only when the supply
       current rises above the minimum before it by at least half of the
       largest such rise in the step, with a 2% hysteresis.
     - tests/test_slewpeaks.py: one hump, three helper spikes (3), a pair
       with Q = 4 (1) and Q = 8 (2), a flat current (0), two unequal humps
       in both orders, the sign of i(vdd) and garbled inputs.
   * - K5
     - minor
     - A 10 kHz supply-rejection row at -40 dB would repeat the UGF row with
       RANGE low and fail with RANGE high.
     - psrr_100k at -30 dB with RANGE low and 150 pF.
     - psrr_100k (-35.0 dB).
   * - K6
     - minor
     - A 60 uA stretch is below stage one, stage two and the bias together.
     - The stretch row is at 100 uA.
     - supply_budget_stretch, missed at 114.4 uA.
   * - K7
     - minor
     - A replica switched off in the high range would join Cm2's plate to an
       unpowered V1REP when RANGE falls.
     - The replica stays powered in both ranges. It is scaled to a tenth of
       stage two, and MRZ runs at M3's current density, so VZ sits near v2
       and V1REP 0.1 to 11.0 mV above v1 (MRZ at 4 x 0.25 um, far below
       M3's density, left V1REP 8 mV below v1 and a 7.3 mV glitch at
       ff_cold on the schematic).
     - range_glitch from high to low and back (pending at 6.96 mV),
       replica_settle and replica_overshoot in both ranges,
       supply_budget_high.
   * - K8
     - minor
     - A self-biased translinear control would need a start-up and a
       stability case of its own, and had no budget line.
     - The translinear loop is not self-biased: MQ sets its current from
       vbn (0.5 uA), and its only other input is MK's copy of M3's
       current, so it has no state without bias and none to start. Its
       current is counted in stage three.
     - The start-up rows (supply and IREF ramping together, both ranges)
       and pm_load, which runs the loop with the pull-up carrying the load;
       supply_budget counts the loop's current.
