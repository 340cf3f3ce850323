v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Load range switches and the levels that hold the off plates} 60 -420 0 0 0.5 0.5 {}
T {range inverter} 220 -340 0 0 0.3 0.3 {}
T {RANGEB for the gates of the
switches and holds, PMOS
twice the NMOS} 390 -120 0 0 0.2 0.2 {layer=8}
T {minimum length, RANGE
is a static pin} 390 110 0 0 0.2 0.2 {layer=8}
T {replica of stages two and three} 600 -340 0 0 0.3 0.3 {}
T {Cm2 switch and hold} 2140 -340 0 0 0.3 0.3 {}
T {Ca2 switch and hold} 3060 -340 0 0 0.3 0.3 {}
T {M21/4, its gate on V1REP
as M21's is on v1} 740 -230 0 0 0.2 0.2 {layer=8}
T {M24/4 on VBP, the
stage-two load} 1060 -230 0 0 0.2 0.2 {layer=8}
T {M30/11 as a diode closes the replica on
itself, so V1REP sits where v1 sits and
V2REP near v2, at the same drain voltages;
a plain diode copy of M21 sat 25 to 28 mV
low (DIBL at L = 0.5 um) and VOUT moved
15 to 26 mV when RANGE rose} 1540 -230 0 0 0.2 0.2 {layer=8}
T {MN22/4, mirror diode} 740 120 0 0 0.2 0.2 {layer=8}
T {MN23/4} 1060 125 0 0 0.2 0.2 {layer=8}
T {M3/11, its gate
on V2REP} 1570 60 0 0 0.2 0.2 {layer=8}
T {0.5 pF, dominant pole
of the replica loop} 1310 100 0 0 0.2 0.2 {layer=8}
T {Cm2's switch, 0.9 kOhm at ss_cold
with v1 at 0.57 V; bulk on its own
plate in its own NWell, against the
body effect at v1's level} 1860 -160 0 0 0.2 0.2 {layer=8}
T {equal widths cancel the gate
feedthrough into v1 (a 48u/16u
pair moved VOUT 6 mV at ff_cold)} 1860 60 0 0 0.2 0.2 {layer=8}
T {hold Cm2's plate at V1REP
while RANGE is low, because a
plate behind an open switch
floats in silicon; bulk on CM2} 2670 -120 0 0 0.2 0.2 {layer=8}
T {NMOS half of the hold,
gate on RANGEB} 2670 60 0 0 0.2 0.2 {layer=8}
T {Ca2's switch, about 0.3 kOhm at
ss_hot, far below Ra/10 there
(about 4.3 kOhm)} 2870 130 0 0 0.2 0.2 {layer=8}
T {holds Ca2's plate at V2REP
while RANGE is low} 3280 -80 0 0 0.2 0.2 {layer=8}
N 280 -260 280 -110 {lab=VDD}
N 280 -80 290 -80 {lab=VDD}
N 290 -80 290 -110 {lab=VDD}
N 290 -110 280 -110 {lab=VDD}
N 280 260 280 110 {lab=VSS}
N 280 80 290 80 {lab=VSS}
N 290 80 290 110 {lab=VSS}
N 290 110 280 110 {lab=VSS}
N 240 -80 220 -80 {lab=RANGE}
N 220 -80 220 80 {lab=RANGE}
N 220 80 240 80 {lab=RANGE}
N 60 0 220 0 {lab=RANGE}
N 280 -50 280 50 {lab=RANGEB}
N 280 0 380 0 {lab=RANGEB}
N 720 -260 720 -110 {lab=VDD}
N 720 -80 730 -80 {lab=VDD}
N 730 -80 730 -110 {lab=VDD}
N 730 -110 720 -110 {lab=VDD}
N 1040 -260 1040 -110 {lab=VDD}
N 1040 -80 1050 -80 {lab=VDD}
N 1050 -80 1050 -110 {lab=VDD}
N 1050 -110 1040 -110 {lab=VDD}
N 1460 -260 1460 -110 {lab=VDD}
N 1460 -80 1450 -80 {lab=VDD}
N 1450 -80 1450 -110 {lab=VDD}
N 1450 -110 1460 -110 {lab=VDD}
N 720 260 720 110 {lab=VSS}
N 720 80 710 80 {lab=VSS}
N 710 80 710 110 {lab=VSS}
N 710 110 720 110 {lab=VSS}
N 1040 260 1040 110 {lab=VSS}
N 1040 80 1050 80 {lab=VSS}
N 1050 80 1050 110 {lab=VSS}
N 1050 110 1040 110 {lab=VSS}
N 1460 260 1460 110 {lab=VSS}
N 1460 80 1470 80 {lab=VSS}
N 1470 80 1470 110 {lab=VSS}
N 1470 110 1460 110 {lab=VSS}
N 640 -80 680 -80 {lab=V1REP}
N 960 -80 1000 -80 {lab=VBP}
N 720 -50 720 50 {lab=N2R}
N 760 80 1000 80 {lab=N2R}
N 800 80 800 20 {lab=N2R}
N 800 20 720 20 {lab=N2R}
N 1040 -50 1040 50 {lab=V2REP}
N 1040 0 1300 0 {lab=V2REP}
N 1300 0 1400 0 {lab=V2REP}
N 1400 0 1400 80 {lab=V2REP}
N 1400 80 1420 80 {lab=V2REP}
N 1300 0 1300 160 {lab=V2REP}
N 1300 220 1300 260 {lab=VSS}
N 1460 -50 1460 50 {lab=V1REP}
N 1500 -80 1520 -80 {lab=V1REP}
N 1520 -80 1520 -20 {lab=V1REP}
N 1520 -20 1460 -20 {lab=V1REP}
N 1460 0 1560 0 {lab=V1REP}
N 2200 -80 2190 -80 {lab=CM2}
N 2190 -80 2190 -110 {lab=CM2}
N 2190 -110 2200 -110 {lab=CM2}
N 2560 -80 2570 -80 {lab=CM2}
N 2570 -80 2570 -110 {lab=CM2}
N 2570 -110 2560 -110 {lab=CM2}
N 2200 80 2190 80 {lab=VSS}
N 2190 80 2190 260 {lab=VSS}
N 2560 80 2570 80 {lab=VSS}
N 2570 80 2570 260 {lab=VSS}
N 2200 -50 2200 50 {lab=V1}
N 2080 0 2200 0 {lab=V1}
N 2560 -50 2560 50 {lab=V1REP}
N 2560 0 2660 0 {lab=V1REP}
N 2200 -110 2200 -150 {lab=CM2}
N 2200 -150 2560 -150 {lab=CM2}
N 2560 -150 2560 -110 {lab=CM2}
N 2200 110 2200 150 {lab=CM2}
N 2200 150 2560 150 {lab=CM2}
N 2560 150 2560 110 {lab=CM2}
N 2380 -150 2380 150 {lab=CM2}
N 2560 -150 2680 -150 {lab=CM2}
N 2240 -80 2280 -80 {lab=RANGEB}
N 2240 80 2280 80 {lab=RANGE}
N 2480 -80 2520 -80 {lab=RANGE}
N 2480 80 2520 80 {lab=RANGEB}
N 3120 80 3110 80 {lab=VSS}
N 3110 80 3110 260 {lab=VSS}
N 3480 80 3490 80 {lab=VSS}
N 3490 80 3490 260 {lab=VSS}
N 3120 50 3120 0 {lab=RAC}
N 3120 0 3000 0 {lab=RAC}
N 3480 50 3480 0 {lab=V2REP}
N 3480 0 3580 0 {lab=V2REP}
N 3120 110 3120 150 {lab=CA2}
N 3120 150 3480 150 {lab=CA2}
N 3480 150 3480 110 {lab=CA2}
N 3300 150 3300 190 {lab=CA2}
N 3300 190 3360 190 {lab=CA2}
N 3160 80 3200 80 {lab=RANGE}
N 3400 80 3440 80 {lab=RANGEB}
N 60 -260 1460 -260 {lab=VDD}
N 60 260 3490 260 {lab=VSS}
C {iopin.sym} 60 -260 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 260 0 1 {name=p2 lab=VSS}
C {ipin.sym} 60 0 0 0 {name=p3 lab=RANGE}
C {ipin.sym} 60 -160 0 0 {name=p4 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -80 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 80 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 1 {name=l5 lab=RANGEB}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -80 0 0 {name=MR21 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 80 0 1 {name=MR22 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -80 0 0 {name=MR24 l=2u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 80 0 0 {name=MR23 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -80 0 1 {name=MR30 l=0.5u w=10.9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 80 0 0 {name=MR3 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -80 0 0 {name=l6 lab=V1REP}
C {lab_pin.sym} 960 -80 0 0 {name=l7 lab=VBP}
C {lab_wire.sym} 760 20 0 0 {name=l8 lab=N2R}
C {lab_wire.sym} 1100 0 0 0 {name=l9 lab=V2REP}
C {sg13g2_pr/cap_cmim.sym} 1300 190 0 0 {name=CR model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 0 0 1 {name=l10 lab=V1REP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -80 0 1 {name=MS1P l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 80 0 1 {name=MS1N l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -80 0 0 {name=MH1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 80 0 0 {name=MH1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 2080 0 0 1 {name=p11 lab=V1}
C {lab_pin.sym} 2660 0 0 1 {name=l12 lab=V1REP}
C {lab_wire.sym} 2260 -150 0 0 {name=l13 lab=CM2}
C {iopin.sym} 2680 -150 0 0 {name=p14 lab=CM2}
C {lab_pin.sym} 2280 -80 0 1 {name=l15 lab=RANGEB}
C {lab_pin.sym} 2280 80 0 1 {name=l16 lab=RANGE}
C {lab_pin.sym} 2480 -80 0 0 {name=l17 lab=RANGE}
C {lab_pin.sym} 2480 80 0 0 {name=l18 lab=RANGEB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 80 0 1 {name=MS2N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 80 0 0 {name=MH2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 3000 0 0 1 {name=p19 lab=RAC}
C {lab_pin.sym} 3580 0 0 1 {name=l20 lab=V2REP}
C {iopin.sym} 3360 190 0 0 {name=p21 lab=CA2}
C {lab_pin.sym} 3200 80 0 1 {name=l22 lab=RANGE}
C {lab_pin.sym} 3400 80 0 0 {name=l23 lab=RANGEB}
