tidbuf datasheet
================

tidbuf is a low-noise reference buffer for IHP SG13G2. It buffers a divided
reference of 0.15 to 0.35 V onto a 150 pF decoupled reference line in
unity-gain feedback, from a 1.2 V core supply (1.08 to 1.32 V, -40 to
125 C). The amplifier has three stages and is compensated by Impedance
Adapting Compensation (IAC). A Miller capacitor Cm runs from the output back
to the first stage, and a series Ra-Ca network loads the second-stage output
in place of an inner Miller capacitor. Stage two is an NMOS common-source
device (MN21) on VSS with a PMOS mirror load, so v1 sits one NMOS Vgs above
VSS (0.41 V at ff_cold to 0.50 V at ss) and does not follow the
supply. The output stage is class AB. M3 sinks from VOUT under v2, and the
PMOS feedforward device M30 takes v1 through a coupling capacitor Cc, with
its DC gate voltage from a bias diode MPR through about 1.1 MOhm (RB), so
M30 idles near 21 uA and M3 near 30 uA at tt. A sourced load beyond M30's current is carried
by the pull-up MPU, which a translinear loop drives from v2 so that its
current rises continuously as M3's falls. A follower of v2 couples fast
steps onto MPU's gate and onto the slew pull-up MP31, which is degenerated
by about 730 Ohm and supplies the current of a large rising step. The RANGE pin selects the load range: low for 50 to 150 pF,
high for 150 to 500 pF, where a second Miller capacitor Cm2 joins Cm and a
second capacitor Ca2 joins Ca. A production settling screen is built in:
transmission gates step the input, a StrongARM comparator checks the output
4 us later, and a small sequencer latches PASS.

The amplifier core (the three stages, Ra, Ca, Cm, Cm2, Ca2 and the range
cell with its replica of v1) is drawn and extracted. The bias, the
transmission gates, the strobe buffer and the comparator are schematics,
and the sequencer is synthesisable SystemVerilog. A real-number
SystemVerilog model of the buffer (rtl/tidbuf_model.sv) is provided for the
chip's simulations.

Block diagram
-------------

::

    VREF_IN --[tgate, TEST low ]--+
    VTEST   --[tgate, TEST high]--+--> vinp --+
                                              |          +---------- Cm (+ Cm2, RANGE) -------------+
    IREF --> [bias] ==> vbn vbnc vbp vbpc     v          |                                          |
                                     vinm --> [stage1] --+-- v1 -- [stage2] -- v2 -- [stage3: M3] --+--> VOUT
                                      ^       folded     |         MN21 on     |                    |
                                      |       cascode    |         VSS, PMOS   Ra                   |
                                      |                  |         mirror      Ca (Ca2 with RANGE)  |
                                      |                  |                     VSS                  |
                                      |                  +-- Cc --+-- G30 -------- [stage3: M30] ---+
                                      |                           RB                                |
                                      |                           MPR diode, fed by MNR from vbn    |
                                      |                  v2 --> [translinear loop] -- PG -- MPU ----+
                                      |                  v2 --> [follower] -- CS -- G31 -- MP31 ----+
                                      +-------------------------------------------------------------+
    VOUT, VTH, TEST --> [comp: StrongARM, NOR latch] -- DECISION --> [tidbuf_seq] --> PASS, DONE
    CLK, RST_N, TEST ----------------------------------------> [tidbuf_seq] -- STROBE --> [strobe buffer] --> [comp]

Ports
-----

The analog top level is ``tidbuf`` (spice/tidbuf.spice). The sequencer
``tidbuf_seq`` (rtl/tidbuf_seq.sv) is placed beside it in the chip's logic.

=========  ==================  =========================  ==============================================
Port       Direction           Level                      Use
=========  ==================  =========================  ==============================================
VDD, VSS   supply              1.08 to 1.32 V             core supply and ground
IREF       input               5 uA into the pin          bias reference current from the chip
VREF_IN    input               0.15 to 0.35 V             divided reference, 0.15 V during the screen
VOUT       output              0.15 to 0.35 V             buffered reference into the 150 pF line
TEST       input               0 or VDD                   high selects VTEST and starts the screen
RANGE      input               0 or VDD                   load range, low 50 to 150 pF, high 150 to 500 pF
VTEST      input               0.35 V                     tester's high level
VTH        input               settled VOUT less 10 mV    comparator threshold, 40 pF on chip
STROBE     input               0 or VDD                   strobe from tidbuf_seq
DECISION   output              0 or VDD                   comparator decision, held between strobes
CLK        input, tidbuf_seq   10 MHz                     screen clock
RST_N      input, tidbuf_seq   0 or VDD                   sequencer reset, active low
PASS       output, tidbuf_seq  0 or VDD                   screen result, valid while TEST is high
DONE       output, tidbuf_seq  0 or VDD                   screen completed
=========  ==================  =========================  ==============================================

Operating conditions
--------------------

=====================  ======================================
Condition              Range
=====================  ======================================
Supply VDD             1.08 to 1.32 V
Temperature            -40 to 125 C
Reference VREF_IN      0.15 to 0.35 V
Load on VOUT           50 to 150 pF (RANGE low), 150 to 500 pF (RANGE high)
Held load current      at most 100 uA sunk, and at most 100 uA sourced except at 125 C with tt or ff transistors, where a sourced 100 uA fails.
Bias current IREF      5 uA, from the chip
Screen clock CLK       10 MHz
=====================  ======================================

The corners of the sign-off are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C,
bcs resistors, wcs capacitors), ss_cold (1.08 V, -40 C, wcs passives) and
ff_cold (1.32 V, -40 C, wcs resistors, bcs capacitors). The fast and hot
crossing (ff, 125 C, at 1.08 and 1.32 V) is run as rows of the project's own.

Load range
----------

Set RANGE for the line before the supply comes up, and keep it valid while
the supply rises. A wrong setting costs phase margin, as the table shows.
With RANGE low on a 500 pF line a RANGE that settles late can ring the line
at power-up. With RANGE high on a 50 pF line the buffer is stable but slower
than it needs to be.

=====================  =====================  ====================  ===================  =====================
Setting                Phase margin, worst    Phase margin, worst   Phase margin, worst  Gain margin, worst
                       of the four corners    at ff, 125 C          of the crossings     of the crossings
=====================  =====================  ====================  ===================  =====================
RANGE low, 500 pF      38.1 deg (ss_hot)      35.6 deg (1.08 V)     30.1 deg (ss, -40    7.1 dB (ff, -40 C,
                                                                    C, 1.08 V)           1.32 V)
RANGE high, 50 pF      83.8 deg (ff_cold)     84.0 deg (1.32 V)     83.5 deg (ff, 125    15.8 dB (ss, -40 C,
                                                                    C, 1.32 V)           1.08 V)
=====================  =====================  ====================  ===================  =====================

The figures come from run [E], which is not part of the sign-off: ``signoff
sim signoff/tidbuf.toml loop --corner tt,ss_hot,ss_cold,ff_cold --at range=0
--at cload=500p`` and the same with ``--at range=1 --at cload=50p``, and
both again on signoff/crossings/crossings.toml at its eighteen crossings, on
sources 120946d763fc, 2026-12-25 (extracted core, 0.15, 0.25 and 0.35 V).
At tt the phase margin with RANGE low on 500 pF is 39.5 deg, so a 500 pF
line must never run with RANGE low.

RANGE may change while the buffer runs, but a rising RANGE moves VOUT by
more than the project's 5 mV at the slow and cold corners, so the row
range_glitch is pending. In the low range the free plate of Cm2 is held at
V1REP, the output of a small replica loop in the range cell that sits 0.1 to
11.0 mV above v1, and Ca2 follows RAC through a 220 kOhm bar. When RANGE
rises, the switch puts V1REP's offset on v1. With the output settled at
0.25 V into 150 pF, VOUT moves by 6.96 mV at ss_cold (run [A]), and by
10.2 mV at ss, -40 C, 1.32 V with wcs passives (run [H], ``signoff sim
signoff/crossings/crossings.toml range --corner ss_cold_1v32_rwcw`` on
sources 120946d763fc, outside the sign-off). A falling RANGE moves it by
less than 1 mV. The replica is kicked through its hold by its own bench, and
it settles within the rows replica_settle and replica_overshoot in both
ranges. With RANGE high the unity-gain frequency is lower than the
specification's 1.5 MHz, which holds for the low range. The high range's
figures, each with RANGE high, are in their own table below.

Tester procedure
----------------

Run the screen with RANGE low. After power-up you must pulse RST_N low.
Hold VREF_IN at 0.15 V and VTEST at 0.35 V, and set VTH 10 mV below the
output that VTEST settles to. Run CLK
with RST_N high for at least two cycles while TEST is low, then raise TEST.
The sequencer strobes the comparator once, 4.0 to 4.1 us after TEST rose,
and stores the held decision in PASS at the next clock edge, where DONE is
set. Read PASS while TEST is still high. TEST low or RST_N low clears PASS
and DONE at once, and TEST low also holds the comparator at FAIL.

Keep CLK running from two cycles before TEST rises until DONE. A sequencer
whose arm register powered up set looks armed without the reset, so the
reset after power-up is part of the procedure.

Results
-------

Every figure below is the worst over the corners and conditions of its row,
with the place where it occurred and the run that made it in brackets. A
figure in the Model column is measured from the model's own simulation,
after its parameters were fitted to the transistors of the same corner. The
Schematic column simulates the core from its schematic, with junction areas
and no wiring capacitance. The Extracted column simulates the core as its
Magic extraction with wiring capacitance, with the other blocks as
schematics. A row that is not met yet says pending.

.. include:: datasheet_tables.rst

Supply current
--------------

The buffer draws 114.4 uA at tt in either range (run [A], the iq bench,
IREF excluded), against the specification's 240 uA and the project's
budget of 120 uA. The table splits it by block, from one transient at tt
with each block on a supply source of its own (``signoff sim
signoff/tidbuf.toml iq_blocks --corner tt --schematic`` on sources
120946d763fc, run [G], schematic core). Of stage three's current, M30
takes about 21 uA, the slew pull-up MP31 5.5 uA, MPU 3.8 uA, the follower of
v2 3.1 uA, the translinear loop 3.1 uA and the bias diodes 1 uA (an operating
point of the schematic at tt, run by hand on a copy of the iq deck).

========================================  ==========
Block                                     Current
========================================  ==========
Bias (vbn, vbp, vbpc and vbnc copies)     9.9 uA
Stage one (tail and load mirror)          19.3 uA
Stage two (MN21 and MN24 branches)        41.3 uA
Stage three                               37.7 uA
Replica of v1 in the range cell           6.0 uA
Transmission gates, strobe, comparator    below 0.01 uA
Total                                     114.3 uA
========================================  ==========

The figure of merit GBW x CL / P at tt is 2.37 MHz x 150 pF / (114.4 uA x
1.2 V), about 2,590 MHz pF / mW (run [A]). During the rising 200 mV step the
supply current rises once and falls back (the row slew_peaks), to at most
338 uA (ff_cold, 150 pF, run [A]), and to 311 uA into 500 pF with RANGE
high.

Supply rejection and output impedance
-------------------------------------

Supply ripple reaches VOUT only through the output stage, because stage two
is referred to VSS. The gain from VDD to VOUT is at most -23.8 dB
from 10 Hz to 100 MHz with 150 pF and RANGE low, and at most -25.0 dB
with 500 pF and RANGE high, with -35.0 dB at 100 kHz (worst of the
four corners, run [A]). The rows are in the tables above.

.. figure:: datasheet_psrr.png

   Closed-loop gain from VDD to VOUT at the four corners, 150 pF, RANGE low,
   0.25 V (extracted core, run [D]).

.. figure:: datasheet_zout.png

   Closed-loop output impedance at the four corners, 150 pF, RANGE low,
   0.25 V (extracted core, run [D]).

A held load is carried as follows. A sinking load is taken by M3. M30's
gate is coupled through Cc, so below the coupling corner its current stays
at its quiescent value, 22 times the feed of its bias diode MPR (about
21 uA at tt). A sourced load beyond that is taken by the pull-up MPU: the
translinear loop keeps the product of MPU's and M3's currents near a
constant, so M3 keeps conducting and the loop keeps its gain, with MPU's
gm carrying the output stage. A held load was run at 200 and 300 uA each way, 150 pF, at the four
corners (run [F], ``signoff sim signoff/tidbuf.toml loop --corner
tt,ss_hot,ss_cold,ff_cold --at cload=150p --at iload=200u,300u,-200u,-300u``
on sources 120946d763fc, extracted core). The buffer sinks 300 uA at every corner
with at least 86.7 dB of gain and 71 deg of phase margin. It sources 300 uA
at tt, ss_cold and ff_cold (at least 87.6 dB and 55.6 deg), but at ss_hot
(1.08 V, 125 C) a sourced 200 uA already leaves the pull-up short of
current and the gain falls to between 64 and -6 dB. With ff transistors at
125 C the pull-up reaches the end of its range sooner: with 100 uA sourced
the loop gain is -30.4 to -27.4 dB at 1.08 V and 59.6 to 60.1 dB at 1.32 V
(``make crossings``, see doc/crossings.rst). With tt transistors at 125 C
a sourced 100 uA is held, but the phase margin falls below 50 deg, and at
1.08 V the gain falls below 85 dB and the unity-gain frequency below
1.5 MHz. The largest held load is
therefore 300 uA sunk, and sourced between 100 and 200 uA at ss_hot, and
less than 100 uA at ff, 125 C, 1.08 V, where VOUT falls out of regulation.
The operating conditions allow 100 uA sunk, and 100 uA sourced except at
125 C with tt or ff transistors, where a sourced 100 uA fails. The row
pm_load holds the phase margin with 100 uA at tt (27 C) and ss_hot.

The table gives the response to a 100 uA load
step on a 150 pF line at 0.25 V, sourced for 10 us and then sunk for 10 us,
with 10 ns edges. The move is the largest move from the level before the
edge, the time is until VOUT stays within 1 mV of its new level, and the
shift is the held load's move of the settled level.

.. include:: datasheet_loadstep.rst

.. figure:: datasheet_loadstep.png

   VOUT during the 100 uA load steps at tt and ss_hot, 150 pF, RANGE low,
   0.25 V (extracted core, run [D]).

Pending
-------

Two rows of the drawn core are pending. signoff takes a command bench's
figures only when the command reads the simulated netlist, and the project's
script for LU.b and the wide-line spaces measures the GDS. ``make test``
holds both on the built GDS instead (``make check-kit-rules``). The screen
of the high range, whose early strobe must reject a part with Cm2's switch
stuck open, is not built yet, so the screen is specified with RANGE low. At
125 C, outside the four corners of the sign-off, the rising 200 mV step
overshoots by up to 13.0% into 150 pF and 10.0% into 500 pF with RANGE high
(ff, bcs capacitors, ``make crossings``), against the project's 5%. At
125 C a held 100 uA sourced load fails as well, with tt or ff transistors.
With ff transistors at 1.08 V it is not held and VOUT falls out of
regulation, and at 1.32 V the gain falls below 85 dB as well as the phase
margin (35.5 deg). With tt transistors it is held, but the phase margin
falls below 50 deg, and at 1.08 V the gain below 85 dB. Both misses are
pending.
Within the four corners, the move of VOUT when RANGE rises at ss_cold is
pending (see Load range). The schematic offset of run [B] is spoiled by one
of its 30 mismatch samples, whose operating point diverged (vbn at about
1e13 V, VOUT at 0 V); the other 29 lie within 1.9 mV, and the extracted run
[A] gives 1.85 mV at 3 sigma.

Curves
------

.. figure:: datasheet_loop.png

   Loop gain and phase with 150 pF at tt and at the corner of the lowest
   phase margin, and with 500 pF and RANGE high at tt (extracted core,
   run [A]).

.. figure:: datasheet_step.png

   Each edge of the 200 mV step at tt against its 1% band (grey): 150 pF
   and 50 pF with RANGE low, 500 pF with RANGE high (extracted core,
   run [A]), and the model's step with 150 pF.

.. figure:: datasheet_screen.png

   The screen at tt (extracted core, sequencer co-simulated, run [A]). The
   first screen passes with VTH 10 mV below the settled level, and the second
   does not with VTH 10 mV above.

.. figure:: tidbuf_core_layout.png

   The drawn core, 211.3 x 225.8 um (layout/tidbuf_core.py).

Model
-----

The model (rtl/tidbuf_model.sv) steps the open-loop transfer

    A(s) = A0 (1 + s/wz) / ((1 + s/wp1) (1 + s/(Q wn) + s^2/wn^2))

every 0.5 ns in unity-gain feedback. The rising and falling slew limits clamp
the rate of the dominant integrator, so a large step slews and then settles
without wind-up. The fitted zero lies 25 to 48 MHz away, far above
crossover, in the right half plane at every corner, so it carries little
weight. The
parameters of each corner are in rtl/tidbuf_model_corners.sv, typed out by
tools/model_table.py from the model bench. Select a corner with the CORNER
parameter (tt, ss_hot, ss_cold or ff_cold).

The model describes the low range with 150 pF. It has no load or RANGE
input, and it carries no state for the first stage's large-signal
recovery, so its 1% settling differs from the transistors' (0.16 to
0.33 us against 0.20 to 0.37 us over the four corners, run [A]). Use it for the chip's functional
and timing simulations, not to judge settling margin or the high range.
