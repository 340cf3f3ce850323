# tidbuf

tidbuf is a low-noise reference buffer for a power-management chip on IHP
SG13G2. It takes a divided reference of 0.15 to 0.35 V and drives a 150 pF
decoupled reference line in unity-gain feedback from the 1.2 V core supply
(1.08 to 1.32 V, -40 to 125 C). The amplifier has three stages and is
compensated by Impedance Adapting Compensation (IAC): one Miller capacitor Cm
runs from the output back to the first-stage output, and a series Ra-Ca
network (rhigh and cap_cmim) loads the second-stage output in place of an
inner Miller capacitor.

Stage two is an NMOS common-source device (MN21) with its source on VSS and a
PMOS mirror as its load. v1 therefore sits one NMOS Vgs above VSS and does not
follow the supply, which keeps supply ripple off the output. Stage three is
class A. M3 sinks from VOUT under v2, and the PMOS feedforward device M30
takes v1 through a coupling capacitor Cc (about 4 pF). M30's DC gate voltage
comes from a diode-connected copy of four of its 30 fingers (MPR) through
about 1.1 MOhm of rhigh, so its quiescent current is set by ratio to MPR's
feed from vbn, and it idles above 100 uA so that a held 100 uA sourced load
leaves M3 conducting. A rising-slew helper in the output stage sources the slewing current of
a large step, so the output does not overshoot.

The RANGE pin selects the load range. Low is the range of 50 to 150 pF. High
is for 150 to 500 pF, and it switches a second Miller capacitor Cm2 in
parallel with Cm and a second capacitor Ca2 in parallel with Ca. While a
capacitor is switched off, its free plate is held at the level of the node
it will join, so a change of RANGE hardly moves the output.

A settling screen for production is built in. A StrongARM comparator checks
the output 4 us after a test step, and a small SystemVerilog sequencer
latches the result.

```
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
                                   +-------------------------------------------------------------+
 VOUT, VTH, TEST --> [comp: StrongARM, NOR latch] -- DECISION --> [tidbuf_seq] --> PASS, DONE
 CLK, RST_N, TEST ----------------------------------------> [tidbuf_seq] -- STROBE --> [strobe buffer] --> [comp]
```

## Results

The amplifier core (the three stages, Ra, Ca, Cm, Cm2, Ca2 and the range
cell) is drawn by layout/tidbuf_core.py and simulated as its Magic
extraction with wiring capacitance. The bias, the transmission gates, the
strobe buffer and the comparator stay schematics, with junction areas and
estimated wire loads. A figure marked extracted ran the extracted core
inside those schematics, and every such run printed core_extracted = 1. A
figure marked model was measured from the real-number model's own run,
after its parameters were fitted to the transistors of the same corner.

This table is a summary. doc/datasheet.rst lists every row with its model,
schematic and extracted figures, each naming its run, and its curves.

The figures come from `signoff run signoff/tidbuf.toml` on sources
ce19b2e06ed5, 2026-12-25 (run [A] of the datasheet), whose 64 rows and 8
planted faults all passed, ending SIGNOFF PASS, and from `signoff run
signoff/tidbuf_core.toml` on sources ce19b2e06ed5, 2026-12-25 (run [C]),
which ended SIGNOFF OPEN with only its two pending rows open. The sources
stamp is the digest of cells/, spice/, layout/, benches/, rtl/ and signoff/
that `python3 tools/source_digest.py` prints, and `make test` fails when it
differs from the tree. "Worst" is over the four corners (tt, ss_hot,
ss_cold, ff_cold), the reference levels 0.15, 0.25 and 0.35 V, and the loads
where the row asks for them.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| DC open-loop gain at 0.25 V | at least 85 dB (stretch 95 dB) | 99.8 dB | ss_hot | extracted |
| Gain at 0.15 and 0.35 V (project row) | at least 85 dB | 95.9 dB | ss_hot, 0.15 V | extracted |
| Unity-gain frequency, 150 pF | at least 1.5 MHz | 1.70 MHz | ss_hot, 0.15 V | extracted |
| Phase margin, 150 and 50 pF | at least 50 deg | 68.3 deg | ff_cold, 150 pF, 0.15 V | extracted |
| Gain margin, 150 and 50 pF (project row) | at least 8 dB | 11.6 dB | ff_cold, 150 pF, 0.15 V | extracted |
| Gain, UGF and PM at ff, 125 C, 1.08 and 1.32 V (project rows) | 85 dB, 1.5 MHz, 50 deg | 91.8 dB, 2.13 MHz, 66.1 deg | ff, 125 C | extracted |
| Phase margin of the core alone (core_pm) | at least 50 deg | 68.3 deg | ff_cold, 150 pF | extracted |
| Input-referred noise, 10 Hz to 100 kHz | at most 25 uVrms (stretch 15) | 20.2 uVrms | ss_hot | extracted |
| 1% settling, rising 200 mV step | at most 4 us | 0.53 us | ss_hot | extracted |
| 1% settling, falling 200 mV step | at most 4 us | 0.43 us | ss_hot | extracted |
| 1% settling into 50 pF, either edge | at most 4 us | 0.43 us | ss_hot, rising | extracted |
| Overshoot of either edge, 150 and 50 pF (project rows) | at most 5% | 3.53% | ss_hot, 150 pF, rising | extracted |
| Start-up after the supply reaches 90% | at most 10 us | 1.72 us | ss_cold | extracted |
| Buffer offset, 3 sigma of 30 samples | at most 6 mV | 1.83 mV | tt | extracted |
| Comparator offset at 0.25 V, 3 sigma of 30 samples | at most 6 mV | 2.75 mV | tt | schematic |
| Comparator offset at 0.35 V (project row) | at most 6 mV | 2.59 mV | tt | schematic |
| Supply current, IREF excluded | at most 240 uA | 237.8 uA | tt | extracted |
| Largest gain from VDD to VOUT, 10 Hz to 100 MHz, 150 pF (project row) | at most 0 dB (stretch -10 dB) | -14.9 dB | ss_hot | extracted |
| Gain from VDD to VOUT at 100 kHz, 150 pF (project row) | at most -30 dB | -34.7 dB | ss_hot | extracted |
| Replica of v1 back within 2% after a 0.5 uA kick (project row) | at most 1 us | 0.085 us | ss_hot, RANGE low | extracted |
| Replica of v1, swing past its level (project row) | at most 15% | 9.5% | ff_cold, RANGE high | extracted |
| High range, gain (project row) | at least 85 dB | 95.9 dB | ss_hot, 0.15 V | extracted |
| High range, unity-gain frequency with 500 pF (project row) | at least 0.4 MHz | 0.577 MHz | ss_hot, 0.15 V | extracted |
| High range, phase margin with 150 and 500 pF (project row) | at least 50 deg | 76.1 deg | ss_hot, 500 pF, 0.15 V | extracted |
| High range, gain margin with 150 and 500 pF (project row) | at least 8 dB | 16.1 dB | ss_cold, 150 pF, 0.15 V | extracted |
| High range, 1% settling into 500 pF (project rows) | at most 4 us | 1.80 us | ss_hot, rising | extracted |
| High range, overshoot into 500 pF (project row) | at most 5% | 0.0024% | ss_hot | extracted |
| High range, start-up into 500 pF (project row) | at most 10 us | 2.98 us | ss_cold | extracted |
| High range, noise (project row) | at most 25 uVrms | 20.4 uVrms | ss_hot | extracted |
| High range, supply current (project row) | at most 240 uA | 237.8 uA | tt | extracted |
| High range, largest gain from VDD to VOUT with 500 pF (project row) | at most 0 dB (stretch -10 dB) | -15.9 dB | ss_hot | extracted |
| Move of VOUT when RANGE changes (project row) | at most 5 mV | 3.78 mV | ss_cold | extracted |
| Back within 1 mV after RANGE changes (project row) | at most 4 us | 0.28 us | ss_cold | extracted |
| Screen, PASS 10 mV below and not 10 mV above | 1 | 1 | every corner | extracted, sequencer co-simulated |
| Screen margin, VOUT less VTH at the strobe (project row) | at least 8 mV | 10.01 mV | ss_cold | extracted, sequencer co-simulated |
| Strobe after TEST rises | 4.0 to 4.1 us | 4.053 us | every corner | extracted, sequencer co-simulated |
| Kick on VTH at the strobe | at most 1.5 mV | 0.68 mV | ff_cold, 0.35 V | schematic |
| Transmission-gate on-resistance at 0.35 V | at most 2 kOhm | 0.63 kOhm | ss_cold | schematic |
| Comparator decision for 2 mV | at most 100 ns | 19.4 ns | ss_hot | schematic |
| Comparator held at FAIL while TEST is low | 1 | 1 | every corner | schematic |
| Model unity-gain frequency against the transistors | at most 10% | 1.99% | ss_hot | model |
| Model unity-gain frequency and phase margin, 150 pF | 1.5 MHz, 50 deg | 1.68 MHz, 68.7 deg | ss_hot, ff_cold | model |
| Model 1% settling, either edge | at most 4 us | 0.400 us | ss_hot | model |
| Screen testbench around the model, failures (64 checks) | 0 | 0 | Icarus | RTL and model |
| Sequencer testbench failures, unknown outputs after reset | 0 | 0 | Icarus | RTL |
| Sequencer detailed-route violations | 0 | 0 | OpenROAD flow | routed |
| Sequencer setup slack, 5% derate | at least 0 ns | 18.71 ns | slow corner | routed, RCX |
| Sequencer hold slack, 5% derate | at least 0 ns | 0.200 ns | fast corner | routed, RCX |
| Drawn core DRC errors, LVS | 0, match | 0, match | kit decks | layout |
| Farthest N+ point from a substrate tie (LU.b) | at most 20 um | 12.95 um | core GDS | layout |
| Places under the wide-line space | 0 | 0 | core GDS | layout |

The kick figure is the worst of the comparator bench (0.68 mV) and the whole
circuit (0.67 mV). The noise figure is the buffer's own. It leaves out the
noise of the IREF source, which the chip supplies. The stretch gain and the
stretch supply rejection are met at every corner. The stretch noise of
15 uVrms is met at the cold corners only (20.2 uVrms at ss_hot), because the
load mirror carries 6 uA. The supply current sits 2.2 uA under its limit at
tt. M30 idles above 100 uA so that a held 100 uA sourced load leaves M3
conducting, and the class-A output stage takes most of the current.

The planted faults were all caught in the same run [A]: a cut strobe
(screen at tt), the vbp mirror at a tenth (screen at every
corner), the tail with its width and length swapped (screen at tt), a latch
that TEST no longer clears, an early strobe in the sequencer (30 failures
in its testbench), Cm2's switch on the wrong phase of RANGE (31.8% overshoot
into 500 pF at ff_cold), Cm at a third of its area (6.4 deg in the model's
own run at ff_cold) and M30's bias sink at a seventh of its fingers (27.8%
rising overshoot into 150 pF at ff_cold). Run [C] caught the input labels
swapped on the drawn core by LVS.

The hold slack of the sequencer at the slow corner is 0.885 ns and the setup
slack at the fast corner 19.21 ns. The model settles faster than the
transistors (0.400 against 0.531 us at ss_hot), because it carries no state
for the first stage's large-signal recovery, so judge settling margin on
the transistors.

The same benches also ran once at the crossings that the ranges allow beyond
the four corners. doc/crossings.rst holds that table, and
doc/design_review.rst the review cases with the run that covers each.

signoff cannot take the last two figures as rows, because it accepts a
command's figures only when the command reads the simulated netlist, and
this one measures the GDS. They stay on the pending list with a reason that
starts with "tool:", and `make check-kit-rules` holds them in `make test`.

What is not built yet or not met stands in signoff/pending, which CI
prints: the screen of the high load range, and the rising overshoot at
125 C that `make crossings` finds outside CI (worst 14.5% into 150 pF at
ff, 1.32 V with bcs passives, against 5%; see doc/crossings.rst).

## Ports

The analog top level `tidbuf` (spice/tidbuf.spice) has the ports below. The
sequencer `tidbuf_seq` (rtl/tidbuf_seq.sv) is a separate logic block that
takes CLK, RST_N, TEST and DECISION and gives STROBE, PASS and DONE.

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply and ground |
| IREF | input | 5 uA into the pin | bias reference current from the chip |
| VREF_IN | input | 0.15 to 0.35 V | divided reference, held at 0.15 V by the tester during the screen |
| VOUT | output | 0.15 to 0.35 V | buffered reference into the 150 pF line |
| TEST | input | 0 or VDD | high selects VTEST and starts the screen, low holds the comparator at FAIL |
| RANGE | input | 0 or VDD | load range, low for 50 to 150 pF, high for 150 to 500 pF; static, and valid when the supply comes up |
| VTEST | input | 0.35 V | tester's high level |
| VTH | input | settled VOUT minus 10 mV | comparator threshold, 40 pF on chip |
| STROBE | input | 0 or VDD | strobe from tidbuf_seq |
| DECISION | output | 0 or VDD | comparator decision, held between strobes, to tidbuf_seq |
| CLK | input of tidbuf_seq | 10 MHz | screen clock |
| RST_N | input of tidbuf_seq | 0 or VDD | sequencer reset, active low |
| PASS, DONE | outputs of tidbuf_seq | 0 or VDD | screen result and completion |

## Load range

Tie RANGE low for a line of 50 to 150 pF and high for 150 to 500 pF. In the
high range Cm2 (14 pF) joins Cm (6.9 pF), which brings the gain-bandwidth
down about three times, and Ca2 (5 pF) joins Ca. Over the four corners of
run [A], the unity-gain frequency is 1.70 to 3.40 MHz with 150 pF and RANGE
low, and 0.58 to 1.14 MHz with 500 pF and RANGE high.

RANGE must be valid when the supply comes up. With RANGE low on a 500 pF
line the phase margin falls to 42.9 deg at ss_hot (49.8 deg at tt), and to
32.2 deg at ff, 125 C, 1.08 V, so a RANGE that settles after the supply can
ring the line at power-up. RANGE high on a 50 pF line is stable (84.5 deg
at worst) but slower than it needs to be (0.54 MHz at ss_hot). These figures
come from the runs of the datasheet's load range section, outside the
sign-off.

RANGE may be changed while the buffer runs. With the output settled at
0.25 V into 150 pF, a change in either direction moves VOUT by at most
3.78 mV (ss_cold, run [A]). In the low range the free plate of Cm2 is held at V1REP
through a 110 kOhm rhigh bar (XRH1). V1REP comes from a small loop in the
range cell, a copy of one finger of stage two (MR21 to MR24) whose own
output VZ is held near v2 by a copy of one M3 finger (MRZ), so that every
copy sees the drain voltage of its original. CZ (1.35 pF) sets the loop's
dominant pole, and the diode MRD gives V1REP a low impedance. V1REP sits
1.4 to 3.5 mV below v1 at the operating point (the extracted core at the
four corners, run by hand from the settle decks of run [A]), and the bar
keeps Cm2 out of the loop. The replica stays powered in both ranges, because Cm2 joins V1REP
as soon as RANGE falls. Ca2 follows RAC through a 220 kOhm bar (XRT) in the
low range, so it joins at the level of RAC itself. Nothing of the range
switch loads VREF_IN.

## Drawn core

![tidbuf_core layout](doc/tidbuf_core_layout.png)

The picture is written by layout/tidbuf_core.py, the script that draws the
core from the kit's PCells (`make layout`). The cell is 211.3 x 230.6 um.
The transistors sit in rows on the left, with Metal1 verticals in a channel
on each side and Metal2 running along the rows. A column right of the
channel holds the range cell (MR21 with MRD, MRZ, MRS, MR22 with MR23, the
RANGE inverter, and the Cm2 switch with its hold), in line with the rows
whose devices it copies, with XRH1 beside it. Right of the column, Ra, Ca
and Ca2 sit at the bottom, the XRB string and XRT above them, then Cc (XCC)
and CZ (XCZ), and Cm2 at the top, drawn as four 48.3 um units because one
MIM may not exceed 5625 um2. Cm sits above the rows with v1 running straight
up into its top plate. The bottom plates of Cm and Cm2 are VOUT, that of Cc
is G30, and those of the others VSS. Every dummy is tied to VDD or VSS, and
LVS drops it.

| Rows, bottom to top | Devices | Arrangement |
|---|---|---|
| 1 to 10 | VBN sinks MNR, MR24 and MN24 (3 x 8 um fingers) | two-finger units between VSS columns, at most six fingers a row |
| 11 to 15 | fold sinks MN5, MN6 (3 x 8 um fingers) | ABBA, BAAB, ABBA, BAAB, ABBA, each row common-centroid |
| 16 | fold cascodes MN4, MN3 | two-finger units ABBAAB |
| 17 | the helper's RH and MH, its MK, M3 and stage two's MN21 | MN21 at the channel end, so that v1 does not pass the VOUT drains |
| 18 | the helper's MI, MPR with MP30, and the mirror MP22, MP23 | MPR and MP30 1:7.5 in two-finger units (BBBBABBBBBBBABBBB), MP22 and MP23 as ABBA |
| 19, 20 | input pair MP1, MP2, with the tail MP0 beside row 20 | BAABBAABBA over ABBAABBAAB, ten units each |
| 21 | load cascodes MP5, MP6 | ABBAAB |
| 22 | load mirror MP3, MP4 (8 x 3 um fingers) | ABBAAB |
| column | the RANGE inverter, the replica MR21 to MR24 with MRZ, MRD and MRS, the Cm2 switch and its hold | replicas in line with MN21, M3 and MP22, MP23; MS1P and MH1P in an NWell of their own on CM2 |

ptap1 rows keep every N+ area within 13 um of a substrate tie, and every
NWell has an ntap1. The extraction adds 1281 fF of wiring capacitance,
71 fF of it on v1 and 200 fF on VOUT, with 7.2 fF from v1 to VOUT and
8.6 fF from G30 to VOUT (summed from the extracted core of run [A]).

## Running the screen

After power-up you must pulse RST_N low. Then hold VREF_IN at 0.15 V, set
VTH 10 mV below the settled output and run CLK with RST_N high for at least
two cycles while TEST is low. When TEST rises, the input switches to VTEST
and the sequencer counts 40 clock cycles. It strobes the comparator once,
4.0 to 4.1 us after TEST rose, and stores the held decision in PASS at the
next edge, where DONE is set. PASS and DONE stay valid while TEST is high.
TEST low or RST_N low clears them at once, and TEST low also holds the
comparator at FAIL, so PASS can only come from a strobe of the current
screen.

A screen that starts without the two armed cycles still strobes and sets
DONE, but PASS stays low. A clock that starts only after TEST rises, or a
reset released while TEST is high, therefore cannot pass a slow part. Two
cases cannot be seen by logic on CLK, so you must avoid them. An arm register
that powered up set looks like an armed one, which is why the reset after
power-up is required (the sequencer testbench keeps this case as a known
miss). A clock that ran, stopped while TEST was low and restarted only after
TEST rose is the other, so keep CLK running from two cycles before TEST rises
until DONE.

## Using the project

You need the tools below on the machine, with the IHP SG13G2 kit under
$PDK_ROOT (default /opt/pdk).

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a run that ends SIGNOFF PASS is signed off |
| ngspice 45 with OSDI and XSPICE d_cosim | every bench |
| xschem | netlists the leaf cells |
| KLayout 0.30 | draws the core from the kit's PCells |
| Magic and Netgen | extraction and LVS, run by signoff |
| Icarus Verilog | the sequencer, in its testbench and in d_cosim |
| OpenROAD flow scripts under $FLOW_HOME, with OpenROAD and Yosys | the sequencer's place and route and its corner timing |
| Python 3 with pytest, NumPy and the klayout module | the measurement scripts, the model fit, the kit rule script and their tests |
| Matplotlib | the datasheet plots of tools/datasheet.py, and its tests in `make test` |

On a fresh machine, this command builds everything and runs the screen and
the 200 mV step at tt, printing PASS and the settling times:

    make screen

This command runs the project's own tests (the sequencer testbench, the
screen testbench around the buffer model, the co-simulation deck, the
measurement, model fit, datasheet, flow figure and kit rule scripts, LU.b
and the wide-line spaces on the drawn core, and the source stamps of the
documents):

    make test

This command takes the sequencer through the kit's OpenROAD flow on two
cores into build/flow (about 2 minutes), and `make all` runs it too:

    make flow

The leaf cells are xschem schematics in cells/, and `make netlists` writes
their netlists to build/cells/. To open one with the kit's symbols:

    xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc cells/tidbuf_comp.sch

Keep the pin order of a cell's symbol when you edit it. xschem takes the
.subckt port order from the symbol, and spice/ and the benches connect the
cells by position.

These commands draw the core alone, and run the shortest bench of each block
at the crossings outside CI (about 15 minutes with `CROSSINGS_JOBS=8`, the flow included):

    make layout
    make crossings

`make crossings` writes its tables to build/crossings/ and then fails if any
row missed at a crossing.

CI (.ci/run) installs what it needs, builds everything from source, runs
`signoff run` on each configuration in signoff/, prints signoff/pending and
runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | leaf cells: the xschem schematics, which are the netlist source of every bench and of the core's LVS, and their symbols |
| spice/ | the hand-written levels above the leaves, tidbuf_core and tidbuf |
| layout/ | the core's layout script and the kit rule script |
| rtl/ | the sequencer and its d_cosim wrapper |
| flow/ | the sequencer's flow configuration, constraints, run script, corner timing script and figure reader |
| benches/ | ngspice decks, one for each bench, and the measurement scripts in benches/post/ |
| signoff/ | the configurations of the buffer and the drawn core, the locked limits, the pending list, and the crossing corners in signoff/crossings/ |
| tools/ | the crossing table, model corner table and datasheet scripts |
| tests/ | the project's tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the design review, the design failures, the crossing runs and the layout picture |

## CI time

Measured on this 8-core machine on 2026-12-25, on sources ce19b2e06ed5.
`signoff run signoff/tidbuf.toml -j 5` ran while `signoff sim` on three
more cores made run [B] for its first 4 minutes, and `signoff run
signoff/tidbuf_core.toml -j 3` while that run went on. The flow's time is
from `make flow` into an empty build/flow, and the build's from `make
netlists layout cosim` in a fresh clone. Each bench's time is from one
`signoff sim -j 1 CONFIG BENCH --corner tt` alone on the machine, which
adds about 1 s of its own, with the runs that its rows ask for at tt; a
bench with mismatch samples ran with `--samples 2`, where CI runs 30 (the
offset bench with 30 took 71 s, and comp_offset with 30 was stopped after
226 s). kit_rules exits with an error under `signoff sim` because its
figures are pending (see Results).

| Step | Wall time |
|---|---|
| `make netlists layout cosim` (netlists, the drawn core and the co-simulation build) | 3 s |
| `make flow` from an empty build/flow, part of `make all` | 2 min 12 s |
| `signoff run signoff/tidbuf.toml`, its 64 rows | 13 min 14 s |
| the same run's eight planted faults | 7 min 43 s |
| `signoff run signoff/tidbuf_core.toml`, with DRC, LVS, extraction and its fault | 24 s |
| `make test` | 1 min 5 s |

| Bench, at tt | Runs | Wall time |
|---|---|---|
| loop (.ac, extracted core) | 27: the 150 pF, 50 pF, high-range and fast-and-hot rows at three levels | 131.0 s |
| noise (.noise) | two: each range | 9.2 s |
| offset (.op) | two mismatch samples (`--samples 2`), the fewest that signoff takes | 6.7 s |
| iq (20 us transient) | two: each range | 16.3 s |
| startup (30 us transient) | two: each range | 38.2 s |
| settle (18 us transient) | four load settings: the rows' default, 150, 50 and 500 pF | 123.7 s |
| range (RANGE steps after a supply ramp) | one | 26.6 s |
| psrr (.ac on the supply) | two: each range | 11.1 s |
| zout (.ac into VOUT) | one | 5.2 s |
| loadstep (45 us transient) | one | 64.0 s |
| replica (30 us transient with a kick) | two: each range | 88.2 s |
| screen (21 us transient with d_cosim) | one | 106.9 s |
| comp_offset (eleven strobes of a trip search) | two mismatch samples at each of two levels (`--samples 2`) | 87.3 s |
| comp_resolve (four strobes and a TEST pulse) | two input levels | 70.6 s |
| tgate_ron | one | 1.3 s |
| strobe_edge | one | 11.0 s |
| model (.ac and 18 us transient, fit, two Icarus runs) | one | 37.3 s |
| seq_reset (Icarus) | one | 0.6 s |
| seq_bench (Icarus, sequencer and model) | one | 1.7 s |
| seq_flow (OpenSTA on the routed sequencer) | one | 1.1 s |
| core_loop (.ac, extracted core) | two loads | 8.9 s |
| kit_rules (GDS) | one | 3.9 s |
