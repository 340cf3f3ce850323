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

RESULTS_TABLE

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
DONE, but PASS stays low, so a late clock or a reset while TEST is high can
never pass a slow part.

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
