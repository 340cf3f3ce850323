# tidbuf

tidbuf is a low-noise reference buffer for a power-management chip on IHP
SG13G2. It takes a divided reference of 0.15 to 0.35 V and drives a 150 pF
decoupled reference line in unity-gain feedback from the 1.2 V core supply
(1.08 to 1.32 V, -40 to 125 C). The amplifier has three stages and is
compensated by Impedance Adapting Compensation (IAC): one Miller capacitor Cm
runs from the output back to the first-stage output, and a series Ra-Ca
network (rhigh and cap_cmim) loads the second-stage output in place of an
inner Miller capacitor. A settling screen for production is built in. A
StrongARM comparator checks the output 4 us after a test step, and a small
SystemVerilog sequencer latches the result.

```
 VREF_IN --[tgate, TEST low ]--+
 VTEST   --[tgate, TEST high]--+--> vinp --+
                                           |     +------------- Cm -------------+
 IREF --> [bias] ==> vbn vbnc vbp vbpc     v     |                              |
                                  vinm --> [stage1] -- v1 -- [stage2] -- v2 -- [stage3: M3] --+--> VOUT
                                   ^       folded       |      CS and     |                    |
                                   |       cascode      |      mirror     Ra                   |
                                   |                    |                 Ca                   |
                                   |                    +------------------|-- [stage3: M30] --+
                                   |                                      VSS                  |
                                   +-----------------------------------------------------------+
 VOUT, VTH --> [comp: StrongARM, NOR latch] -- DECISION --> [tidbuf_seq] --> PASS, DONE
 CLK, RST_N, TEST ----------------------------------------> [tidbuf_seq] -- STROBE --> [strobe buffer] --> [comp]
```

## Results

Every figure below is from the schematic: the leaf cells as transistors and
the kit's rhigh and cap_cmim, with junction areas and estimated wire loads.
The amplifier core is not drawn yet, so no figure is extracted and the model
does not exist yet. The run that made them is `signoff run
signoff/tidbuf.toml` of 2026-12-24 on commit 2cd0e4f, which ended SIGNOFF
OPEN. "Worst" is over the four corners (tt, ss_hot, ss_cold, ff_cold), the
reference levels 0.15, 0.25 and 0.35 V, and 150 and 50 pF where the row asks
for them.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| DC open-loop gain at 0.25 V | at least 85 dB (stretch 95 dB) | 108.9 dB | ss_hot | schematic |
| Unity-gain frequency, 150 pF | at least 1.5 MHz | 2.11 MHz | ss_hot, 0.15 V | schematic |
| Phase margin, 150 and 50 pF | at least 50 deg | 65.7 deg | ff_cold, 150 pF, 0.15 V | schematic |
| Input-referred noise, 10 Hz to 100 kHz | at most 25 uVrms (stretch 15) | 17.2 uVrms | ss_hot | schematic |
| 1% settling, rising 200 mV step | at most 4 us | 0.66 us | ss_hot | schematic |
| 1% settling, falling 200 mV step | at most 4 us | 0.49 us | ss_hot | schematic |
| 1% settling into 50 pF, either edge | at most 4 us | 0.49 us | ss_hot | schematic |
| Start-up after the supply reaches 90% | at most 10 us | 1.31 us | ff_cold | schematic |
| Buffer offset, 3 sigma of 30 samples | at most 6 mV | 1.37 mV | tt | schematic |
| Comparator offset, 3 sigma of 30 samples | at most 6 mV | 3.53 mV | tt | schematic |
| Supply current, IREF excluded | at most 240 uA | 131.8 uA | tt | schematic |
| Screen, PASS 10 mV below and not 10 mV above | 1 | 1 | every corner | schematic, sequencer co-simulated |
| Strobe after TEST rises | 4.0 to 4.1 us | 4.053 us | every corner | schematic, sequencer co-simulated |
| Kick on VTH at the strobe | at most 1.5 mV | 0.67 mV | ff_cold | schematic |
| Transmission-gate on-resistance at 0.35 V | at most 2 kOhm | 0.63 kOhm | ss_cold | schematic |
| Comparator decision for 2 mV | at most 100 ns | 19.4 ns | ss_hot | schematic |
| Sequencer testbench failures, unknown outputs after reset | 0 | 0 | Icarus | RTL |

The stretch gain is met at every corner. The stretch noise of 15 uVrms is met
at tt (12.8 uVrms) and the cold corners but missed at ss_hot, where the input
pair and the load mirror's flicker noise dominate. A larger load mirror meets
it but costs 5 to 9 deg of phase margin at ff_cold, so it was not taken.

What is not built yet stands in signoff/pending, which CI prints: the
real-number model and its agreement row, the sequencer's bench around the
model and its OpenROAD flow, the drawn and extracted core, the planted
faults, the crossing runs outside the corners, and the datasheet.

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
| TEST | input | 0 or VDD | high selects VTEST and starts the screen |
| VTEST | input | 0.35 V | tester's high level |
| VTH | input | settled VOUT minus 10 mV | comparator threshold, 40 pF on chip |
| STROBE | input | 0 or VDD | strobe from tidbuf_seq |
| DECISION | output | 0 or VDD | comparator decision, held between strobes, to tidbuf_seq |
| CLK | input of tidbuf_seq | 10 MHz | screen clock |
| RST_N | input of tidbuf_seq | 0 or VDD | sequencer reset, active low |
| PASS, DONE | outputs of tidbuf_seq | 0 or VDD | screen result and completion |

## Running the screen

The tester holds VREF_IN at 0.15 V, sets VTH 10 mV below the settled output
and runs CLK with RST_N high for at least two cycles while TEST is low. When
TEST rises, the input switches to VTEST and the sequencer counts 40 clock
cycles. It strobes the comparator once, 4.0 to 4.1 us after TEST rose, and
stores the held decision in PASS at the next edge, where DONE is set. PASS
and DONE stay valid while TEST is high. TEST low or RST_N low clears them at
once. A screen that starts without the two armed cycles still strobes and sets
DONE, but PASS stays low. A clock that starts only after TEST rises, or a
reset released while TEST is high, therefore cannot pass a slow part. A clock
that ran, stopped while TEST was low and restarted only after TEST rose
cannot be seen by logic on that clock, so you must keep CLK running from two
cycles before TEST rises until DONE.

## Using the project

You need the tools below on the machine, with the IHP SG13G2 kit under
$PDK_ROOT (default /opt/pdk).

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a run that ends SIGNOFF PASS is signed off |
| ngspice 45 with OSDI and XSPICE d_cosim | every bench |
| xschem | netlists the leaf cells |
| Icarus Verilog | the sequencer, in its testbench and in d_cosim |
| Python 3 with pytest | the measurement scripts and their tests |

On a fresh machine, this command builds everything and runs the screen and
the 200 mV step at tt, printing PASS and the settling times:

    make screen

This command runs the project's own tests (schematics against their device
lists, the sequencer testbench, the co-simulation deck and the measurement
scripts):

    make test

CI (.ci/run) installs what it needs, builds everything from source, runs
`signoff run` on each configuration in signoff/, prints signoff/pending and
runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | leaf cells: device lists (.net, written by hand) and the xschem schematics and symbols typed out from them by tools/net2sch.py |
| spice/ | the hand-written levels above the leaves, tidbuf_core and tidbuf |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, one for each bench, and the measurement scripts in benches/post/ |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | the project's tests, with their inputs in tests/cases/ |
| doc/ | the design review and the design failures |

## CI time

Measured on this 8-core machine on 2026-12-24, on commit 2cd0e4f. The
configuration's time is from its `signoff run` in the work tree, and each
bench's from one `signoff sim -j 1 signoff/tidbuf.toml BENCH --corner tt`,
which adds about 1 s of its own.

| Step | Wall time |
|---|---|
| `make clean all` (netlists and the sequencer build) | 1 s |
| `signoff run signoff/tidbuf.toml` | 3 min 44 s |
| `make test` | 13 s |

| Bench, at tt | Runs | Wall time |
|---|---|---|
| loop (.ac) | one load and reference level | 2.7 s |
| noise (.noise) | one | 1.6 s |
| offset (.op) | two mismatch samples, the fewest that signoff takes | 3.3 s |
| tgate_ron | one | 1.3 s |
| iq (20 us transient) | one | 3.3 s |
| startup (30 us transient) | one | 9.2 s |
| settle (18 us transient) | one load | 16.8 s |
| strobe_edge | one | 17.4 s |
| screen (13 us transient with d_cosim) | one | 34.8 s |
| comp_offset (eleven strobes of a trip search) | two mismatch samples | 70.1 s |
| comp_resolve (three strobes) | one input level | 39.9 s |
| seq_reset (Icarus) | one | 1.0 s |
