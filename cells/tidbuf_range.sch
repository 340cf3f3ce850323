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
T {replica of stage two} 600 -340 0 0 0.3 0.3 {}
T {level loop on VZ} 1280 -340 0 0 0.3 0.3 {}
T {Cm2 switch and hold} 2140 -340 0 0 0.3 0.3 {}
T {Ca2 switch and hold} 3060 -340 0 0 0.3 0.3 {}
T {a quarter of a finger
of MP22, mirror diode} 740 -230 0 0 0.2 0.2 {layer=8}
T {a quarter of a finger
of MP23} 1060 -230 0 0 0.2 0.2 {layer=8}
T {0.8 um at MN21's density
(2 uA), its gate on V1REP
as MN21's is on v1} 740 120 0 0 0.2 0.2 {layer=8}
T {a tenth of MN24} 1060 125 0 0 0.2 0.2 {layer=8}
T {1.35 pF, dominant pole
of the replica loop} 1310 100 0 0 0.2 0.2 {layer=8}
T {at M3's density (2.5 uA/um),
holds VZ near v2, so MR24
works at MN24's drain voltage} 1480 140 0 0 0.2 0.2 {layer=8}
T {two fingers of M30 on VB30,
feeds the diode and MRZ} 1540 -130 0 0 0.2 0.2 {layer=8}
T {diode, low impedance
at V1REP, a quarter
of MR21} 1770 140 0 0 0.2 0.2 {layer=8}
T {Cm2's switch, joins Cm2 to v1 in
the high range, 8 um each is enough
because v1 sits low (0.40 to 0.50 V)
bulk on CM2 in a separate NWell,
against the body effect at v1's level} 1860 -180 0 0 0.2 0.2 {layer=8}
T {equal widths cancel the gate
feedthrough into v1 (a 48u/16u
pair moved VOUT 6 mV at ff_cold)} 1860 60 0 0 0.2 0.2 {layer=8}
T {hold Cm2's plate at V1REP
while RANGE is low, because a
plate behind an open switch
floats in silicon
bulk on CM2} 2670 -130 0 0 0.2 0.2 {layer=8}
T {about 110 kOhm keeps Cm2
out of the replica loop} 2690 -50 0 0 0.2 0.2 {layer=8}
T {NMOS half of the hold,
gate on RANGEB} 2590 175 0 0 0.2 0.2 {layer=8}
T {Ca2's switch, joins Ca2 in the
high range, about 0.3 kOhm at
ss_hot, far below Ra/10 there
(about 4.3 kOhm)} 2870 130 0 0 0.2 0.2 {layer=8}
T {Ca2 follows RAC through about
220 kOhm in the low range, so it
joins at RAC's level} 3320 -80 0 0 0.2 0.2 {layer=8}
N 60 -260 1460 -260 {lab=VDD}
N 60 260 3110 260 {lab=VSS}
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
N 720 -80 710 -80 {lab=VDD}
N 710 -80 710 -110 {lab=VDD}
N 710 -110 720 -110 {lab=VDD}
N 1040 -260 1040 -110 {lab=VDD}
N 1040 -80 1050 -80 {lab=VDD}
N 1050 -80 1050 -110 {lab=VDD}
N 1050 -110 1040 -110 {lab=VDD}
N 760 -80 1000 -80 {lab=N2R}
N 800 -80 800 -20 {lab=N2R}
N 800 -20 720 -20 {lab=N2R}
N 720 -50 720 50 {lab=N2R}
N 720 260 720 110 {lab=VSS}
N 720 80 730 80 {lab=VSS}
N 730 80 730 110 {lab=VSS}
N 730 110 720 110 {lab=VSS}
N 640 80 680 80 {lab=V1REP}
N 1040 260 1040 110 {lab=VSS}
N 1040 80 1050 80 {lab=VSS}
N 1050 80 1050 110 {lab=VSS}
N 1050 110 1040 110 {lab=VSS}
N 960 80 1000 80 {lab=VBN}
N 1040 -50 1040 50 {lab=VZ}
N 1040 0 1300 0 {lab=VZ}
N 1300 0 1400 0 {lab=VZ}
N 1400 0 1400 80 {lab=VZ}
N 1400 80 1420 80 {lab=VZ}
N 1300 0 1300 160 {lab=VZ}
N 1300 220 1300 260 {lab=VSS}
N 1460 -260 1460 -110 {lab=VDD}
N 1460 -80 1470 -80 {lab=VDD}
N 1470 -80 1470 -110 {lab=VDD}
N 1470 -110 1460 -110 {lab=VDD}
N 1380 -80 1420 -80 {lab=VB30}
N 1460 -50 1460 50 {lab=V1REP}
N 1460 0 1700 0 {lab=V1REP}
N 1460 260 1460 110 {lab=VSS}
N 1460 80 1470 80 {lab=VSS}
N 1470 80 1470 110 {lab=VSS}
N 1470 110 1460 110 {lab=VSS}
N 1700 0 1700 50 {lab=V1REP}
N 1740 80 1760 80 {lab=V1REP}
N 1760 80 1760 20 {lab=V1REP}
N 1760 20 1700 20 {lab=V1REP}
N 1700 0 1840 0 {lab=V1REP}
N 1700 260 1700 110 {lab=VSS}
N 1700 80 1690 80 {lab=VSS}
N 1690 80 1690 110 {lab=VSS}
N 1690 110 1700 110 {lab=VSS}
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
N 2560 -50 2560 50 {lab=V1H}
N 2560 0 2690 0 {lab=V1H}
N 2750 0 2800 0 {lab=V1REP}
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
N 3120 50 3120 0 {lab=RAC}
N 3120 0 3000 0 {lab=RAC}
N 3120 0 3300 0 {lab=RAC}
N 3300 0 3300 50 {lab=RAC}
N 3120 110 3120 150 {lab=CA2}
N 3120 150 3300 150 {lab=CA2}
N 3300 110 3300 190 {lab=CA2}
N 3300 190 3360 190 {lab=CA2}
N 3160 80 3200 80 {lab=RANGE}
C {iopin.sym} 60 -260 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 260 0 1 {name=p2 lab=VSS}
C {ipin.sym} 60 0 0 0 {name=p3 lab=RANGE}
C {ipin.sym} 60 -200 0 0 {name=p4 lab=VBN}
C {ipin.sym} 60 -160 0 0 {name=p5 lab=VB30}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -80 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 80 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=RANGEB}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MR21 l=4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -80 0 1 {name=MR22 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -80 0 0 {name=MR23 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 80 0 0 {name=MR24 l=8u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 190 0 0 {name=CZ model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 80 0 0 {name=MRZ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 80 0 1 {name=MRD l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -80 0 0 {name=MRS l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 80 0 0 {name=l7 lab=V1REP}
C {lab_pin.sym} 960 80 0 0 {name=l8 lab=VBN}
C {lab_wire.sym} 760 -20 0 0 {name=l9 lab=N2R}
C {lab_wire.sym} 1100 0 0 0 {name=l10 lab=VZ}
C {lab_pin.sym} 1380 -80 0 0 {name=l11 lab=VB30}
C {opin.sym} 1840 0 0 0 {name=p12 lab=V1REP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -80 0 1 {name=MS1P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 80 0 1 {name=MS1N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2720 0 1 0 {name=RH1 w=0.5u l=37u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -80 0 0 {name=MH1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 80 0 0 {name=MH1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 2080 0 0 1 {name=p11 lab=V1}
C {lab_pin.sym} 2800 0 0 1 {name=l12 lab=V1REP}
C {lab_wire.sym} 2260 -150 0 0 {name=l13 lab=CM2}
C {iopin.sym} 2680 -150 0 0 {name=p14 lab=CM2}
C {lab_pin.sym} 2280 -80 0 1 {name=l15 lab=RANGEB}
C {lab_pin.sym} 2280 80 0 1 {name=l16 lab=RANGE}
C {lab_pin.sym} 2480 -80 0 0 {name=l17 lab=RANGE}
C {lab_pin.sym} 2480 80 0 0 {name=l18 lab=RANGEB}
C {lab_wire.sym} 2560 30 0 0 {name=l24 lab=V1H}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 80 0 1 {name=MS2N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 3300 80 0 0 {name=RT w=0.5u l=74u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {iopin.sym} 3000 0 0 1 {name=p19 lab=RAC}
C {iopin.sym} 3360 190 0 0 {name=p21 lab=CA2}
C {lab_pin.sym} 3200 80 0 1 {name=l22 lab=RANGE}
