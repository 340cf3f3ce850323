v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM screen comparator} 0 -200 0 0 0.5 0.5 {}
T {Typed out by tools/net2sch.py from cells/tidbuf_comp.net, edit that file instead} 0 -160 0 0 0.25 0.25 {}
C {iopin.sym} 0 -80 0 0 {name=p0 lab=VDD}
C {iopin.sym} 120 -80 0 0 {name=p1 lab=VSS}
C {iopin.sym} 240 -80 0 0 {name=p2 lab=VIN}
C {iopin.sym} 360 -80 0 0 {name=p3 lab=VTH}
C {iopin.sym} 480 -80 0 0 {name=p4 lab=STROBE}
C {iopin.sym} 600 -80 0 0 {name=p5 lab=TEST}
C {iopin.sym} 720 -80 0 0 {name=p6 lab=DECISION}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 80 0 0 {name=MCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 50 0 1 {name=l0 lab=CLKB}
C {lab_pin.sym} 40 80 0 0 {name=l1 lab=STROBE}
C {lab_pin.sym} 80 110 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 80 80 0 1 {name=l3 lab=VSS}
T {drives the tail and four reset gates} 20 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 80 0 0 {name=MCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 110 0 1 {name=l4 lab=CLKB}
C {lab_pin.sym} 460 80 0 0 {name=l5 lab=STROBE}
C {lab_pin.sym} 500 50 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 500 80 0 1 {name=l7 lab=VDD}
T {twice the NMOS for even edges} 440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 80 0 0 {name=MT l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 110 0 1 {name=l8 lab=TAIL}
C {lab_pin.sym} 880 80 0 0 {name=l9 lab=CLKB}
C {lab_pin.sym} 920 50 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 920 80 0 1 {name=l11 lab=VDD}
T {starved tail, slow integration gives the pair gain over the latch offset} 860 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 80 0 0 {name=M1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 110 0 1 {name=l12 lab=P1}
C {lab_pin.sym} 1300 80 0 0 {name=l13 lab=VIN}
C {lab_pin.sym} 1340 50 0 1 {name=l14 lab=TAIL}
C {lab_pin.sym} 1340 80 0 1 {name=l15 lab=VDD}
T {16 um2 with L=1u for about 1.5 mV 3-sigma} 1280 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 80 0 0 {name=M2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 110 0 1 {name=l16 lab=P2}
C {lab_pin.sym} 1720 80 0 0 {name=l17 lab=VTH}
C {lab_pin.sym} 1760 50 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} 1760 80 0 1 {name=l19 lab=VDD}
T {matched to M1} 1700 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 340 0 0 {name=MNN l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 310 0 1 {name=l20 lab=NEUT}
C {lab_pin.sym} 40 340 0 0 {name=l21 lab=STROBE}
C {lab_pin.sym} 80 370 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 80 340 0 1 {name=l23 lab=VSS}
T {slow pull-down, paced to the pair turn-on} 20 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 340 0 0 {name=MNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l24 lab=NEUT}
C {lab_pin.sym} 460 340 0 0 {name=l25 lab=STROBE}
C {lab_pin.sym} 500 310 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 500 340 0 1 {name=l27 lab=VDD}
T {fast pull-up, paced to the pair turn-off at reset} 440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 340 0 0 {name=MD1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l28 lab=NEUT}
C {lab_pin.sym} 880 340 0 0 {name=l29 lab=VIN}
C {lab_pin.sym} 920 310 0 1 {name=l30 lab=NEUT}
C {lab_pin.sym} 920 340 0 1 {name=l31 lab=VDD}
T {same gate area as M1, so the charge cancels at every corner} 860 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 340 0 0 {name=MD2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l32 lab=NEUT}
C {lab_pin.sym} 1300 340 0 0 {name=l33 lab=VTH}
C {lab_pin.sym} 1340 310 0 1 {name=l34 lab=NEUT}
C {lab_pin.sym} 1340 340 0 1 {name=l35 lab=VDD}
T {same gate area as M2} 1280 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 340 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 370 0 1 {name=l36 lab=OUTN}
C {lab_pin.sym} 1720 340 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 1760 310 0 1 {name=l38 lab=P1}
C {lab_pin.sym} 1760 340 0 1 {name=l39 lab=VDD}
T {L=0.5u keeps the 2 nm length error small} 1700 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 600 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 630 0 1 {name=l40 lab=OUTP}
C {lab_pin.sym} 40 600 0 0 {name=l41 lab=OUTN}
C {lab_pin.sym} 80 570 0 1 {name=l42 lab=P2}
C {lab_pin.sym} 80 600 0 1 {name=l43 lab=VDD}
T {matched to M3} 20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l44 lab=OUTN}
C {lab_pin.sym} 460 600 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 500 630 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 500 600 0 1 {name=l47 lab=VSS}
T {small load on the outputs keeps the pair gain up} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l48 lab=OUTP}
C {lab_pin.sym} 880 600 0 0 {name=l49 lab=OUTN}
C {lab_pin.sym} 920 630 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l51 lab=VSS}
T {matched to M5} 860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 600 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 570 0 1 {name=l52 lab=P1}
C {lab_pin.sym} 1300 600 0 0 {name=l53 lab=CLKB}
C {lab_pin.sym} 1340 630 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1340 600 0 1 {name=l55 lab=VSS}
T {clears P1 within the strobe low time} 1280 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 600 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 570 0 1 {name=l56 lab=P2}
C {lab_pin.sym} 1720 600 0 0 {name=l57 lab=CLKB}
C {lab_pin.sym} 1760 630 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1760 600 0 1 {name=l59 lab=VSS}
T {matched to MR1} 1700 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 860 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 830 0 1 {name=l60 lab=OUTN}
C {lab_pin.sym} 40 860 0 0 {name=l61 lab=CLKB}
C {lab_pin.sym} 80 890 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 80 860 0 1 {name=l63 lab=VSS}
T {clears OUTN} 20 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 860 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 830 0 1 {name=l64 lab=OUTP}
C {lab_pin.sym} 460 860 0 0 {name=l65 lab=CLKB}
C {lab_pin.sym} 500 890 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 500 860 0 1 {name=l67 lab=VSS}
T {matched to MR3} 440 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 860 0 0 {name=MSN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 1 {name=l68 lab=SETB}
C {lab_pin.sym} 880 860 0 0 {name=l69 lab=OUTP}
C {lab_pin.sym} 920 890 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 920 860 0 1 {name=l71 lab=VSS}
T {light, equal load on OUTP} 860 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 860 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 890 0 1 {name=l72 lab=SETB}
C {lab_pin.sym} 1300 860 0 0 {name=l73 lab=OUTP}
C {lab_pin.sym} 1340 830 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1340 860 0 1 {name=l75 lab=VDD}
T {twice the NMOS} 1280 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 860 0 0 {name=MSN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 830 0 1 {name=l76 lab=SET}
C {lab_pin.sym} 1720 860 0 0 {name=l77 lab=SETB}
C {lab_pin.sym} 1760 890 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1760 860 0 1 {name=l79 lab=VSS}
T {drives one NOR input} 1700 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1120 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1150 0 1 {name=l80 lab=SET}
C {lab_pin.sym} 40 1120 0 0 {name=l81 lab=SETB}
C {lab_pin.sym} 80 1090 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 80 1120 0 1 {name=l83 lab=VDD}
T {twice the NMOS} 20 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1120 0 0 {name=MRN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1090 0 1 {name=l84 lab=RESETB}
C {lab_pin.sym} 460 1120 0 0 {name=l85 lab=OUTN}
C {lab_pin.sym} 500 1150 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 500 1120 0 1 {name=l87 lab=VSS}
T {matched to MSN1} 440 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1120 0 0 {name=MRP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1150 0 1 {name=l88 lab=RESETB}
C {lab_pin.sym} 880 1120 0 0 {name=l89 lab=OUTN}
C {lab_pin.sym} 920 1090 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 920 1120 0 1 {name=l91 lab=VDD}
T {matched to MSP1} 860 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1120 0 0 {name=MRN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1090 0 1 {name=l92 lab=RESET}
C {lab_pin.sym} 1300 1120 0 0 {name=l93 lab=RESETB}
C {lab_pin.sym} 1340 1150 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1340 1120 0 1 {name=l95 lab=VSS}
T {matched to MSN2} 1280 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1120 0 0 {name=MRP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 1150 0 1 {name=l96 lab=RESET}
C {lab_pin.sym} 1720 1120 0 0 {name=l97 lab=RESETB}
C {lab_pin.sym} 1760 1090 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1760 1120 0 1 {name=l99 lab=VDD}
T {matched to MSP2} 1700 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1380 0 0 {name=MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1350 0 1 {name=l100 lab=TESTB}
C {lab_pin.sym} 40 1380 0 0 {name=l101 lab=TEST}
C {lab_pin.sym} 80 1410 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 80 1380 0 1 {name=l103 lab=VSS}
T {light load on the TEST pin} 20 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1380 0 0 {name=MTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1410 0 1 {name=l104 lab=TESTB}
C {lab_pin.sym} 460 1380 0 0 {name=l105 lab=TEST}
C {lab_pin.sym} 500 1350 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 500 1380 0 1 {name=l107 lab=VDD}
T {twice the NMOS} 440 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1380 0 0 {name=MQN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1350 0 1 {name=l108 lab=Q}
C {lab_pin.sym} 880 1380 0 0 {name=l109 lab=RESET}
C {lab_pin.sym} 920 1410 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 920 1380 0 1 {name=l111 lab=VSS}
T {minimum NOR, holds only} 860 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1380 0 0 {name=MQN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1350 0 1 {name=l112 lab=Q}
C {lab_pin.sym} 1300 1380 0 0 {name=l113 lab=QB}
C {lab_pin.sym} 1340 1410 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 1340 1380 0 1 {name=l115 lab=VSS}
T {minimum NOR} 1280 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1380 0 0 {name=MQN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 1350 0 1 {name=l116 lab=Q}
C {lab_pin.sym} 1720 1380 0 0 {name=l117 lab=TESTB}
C {lab_pin.sym} 1760 1410 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1760 1380 0 1 {name=l119 lab=VSS}
T {clears Q while TEST is low} 1700 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1640 0 0 {name=MQP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1670 0 1 {name=l120 lab=QY}
C {lab_pin.sym} 40 1640 0 0 {name=l121 lab=TESTB}
C {lab_pin.sym} 80 1610 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 80 1640 0 1 {name=l123 lab=VDD}
T {opens the pull-up while TEST is low} 20 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1640 0 0 {name=MQP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1670 0 1 {name=l124 lab=QX}
C {lab_pin.sym} 460 1640 0 0 {name=l125 lab=RESET}
C {lab_pin.sym} 500 1610 0 1 {name=l126 lab=QY}
C {lab_pin.sym} 500 1640 0 1 {name=l127 lab=VDD}
T {series stack} 440 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1640 0 0 {name=MQP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1670 0 1 {name=l128 lab=Q}
C {lab_pin.sym} 880 1640 0 0 {name=l129 lab=QB}
C {lab_pin.sym} 920 1610 0 1 {name=l130 lab=QX}
C {lab_pin.sym} 920 1640 0 1 {name=l131 lab=VDD}
T {series stack} 860 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1640 0 0 {name=MBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1610 0 1 {name=l132 lab=QB}
C {lab_pin.sym} 1300 1640 0 0 {name=l133 lab=SET}
C {lab_pin.sym} 1340 1670 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1340 1640 0 1 {name=l135 lab=VSS}
T {mirror of the Q side} 1280 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1640 0 0 {name=MBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 1610 0 1 {name=l136 lab=QB}
C {lab_pin.sym} 1720 1640 0 0 {name=l137 lab=Q}
C {lab_pin.sym} 1760 1670 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1760 1640 0 1 {name=l139 lab=VSS}
T {mirror of the Q side} 1700 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1900 0 0 {name=MBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1930 0 1 {name=l140 lab=QBX}
C {lab_pin.sym} 40 1900 0 0 {name=l141 lab=SET}
C {lab_pin.sym} 80 1870 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 80 1900 0 1 {name=l143 lab=VDD}
T {SET at the same stack place as RESET} 20 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1900 0 0 {name=MBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1930 0 1 {name=l144 lab=QB}
C {lab_pin.sym} 460 1900 0 0 {name=l145 lab=Q}
C {lab_pin.sym} 500 1870 0 1 {name=l146 lab=QBX}
C {lab_pin.sym} 500 1900 0 1 {name=l147 lab=VDD}
T {mirror of the Q side} 440 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1870 0 1 {name=l148 lab=DECISION}
C {lab_pin.sym} 880 1900 0 0 {name=l149 lab=QB}
C {lab_pin.sym} 920 1930 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 920 1900 0 1 {name=l151 lab=VSS}
T {drives the sequencer bridge and its wire} 860 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1900 0 0 {name=MOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1930 0 1 {name=l152 lab=DECISION}
C {lab_pin.sym} 1300 1900 0 0 {name=l153 lab=QB}
C {lab_pin.sym} 1340 1870 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 1340 1900 0 1 {name=l155 lab=VDD}
T {twice the NMOS} 1280 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 1900 0 0 {name=CTH model=cap_cmim w=58u l=58u m=8 spiceprefix=X}
C {lab_pin.sym} 1740 1870 0 1 {name=l156 lab=VTH}
C {lab_pin.sym} 1740 1930 0 1 {name=l157 lab=VSS}
T {eight 5 pF units make 40 pF against the pair kickback} 1700 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 2160 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 60 2130 0 1 {name=l158 lab=TAIL}
C {lab_pin.sym} 60 2190 0 1 {name=l159 lab=VSS}
T {wire load} 20 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 2160 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 2130 0 1 {name=l160 lab=P1}
C {lab_pin.sym} 480 2190 0 1 {name=l161 lab=VSS}
T {wire load} 440 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 2160 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 2130 0 1 {name=l162 lab=P2}
C {lab_pin.sym} 900 2190 0 1 {name=l163 lab=VSS}
T {wire load} 860 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 2160 0 0 {name=CW4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1320 2130 0 1 {name=l164 lab=OUTP}
C {lab_pin.sym} 1320 2190 0 1 {name=l165 lab=VSS}
T {wire load} 1280 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1740 2160 0 0 {name=CW5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1740 2130 0 1 {name=l166 lab=OUTN}
C {lab_pin.sym} 1740 2190 0 1 {name=l167 lab=VSS}
T {wire load} 1700 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 2420 0 0 {name=CW6 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 60 2390 0 1 {name=l168 lab=CLKB}
C {lab_pin.sym} 60 2450 0 1 {name=l169 lab=VSS}
T {wire load} 20 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 2420 0 0 {name=CW7 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 480 2390 0 1 {name=l170 lab=NEUT}
C {lab_pin.sym} 480 2450 0 1 {name=l171 lab=VSS}
T {wire load} 440 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 2420 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 2390 0 1 {name=l172 lab=Q}
C {lab_pin.sym} 900 2450 0 1 {name=l173 lab=VSS}
T {wire load} 860 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 2420 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1320 2390 0 1 {name=l174 lab=QB}
C {lab_pin.sym} 1320 2450 0 1 {name=l175 lab=VSS}
T {wire load} 1280 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1740 2420 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1740 2390 0 1 {name=l176 lab=DECISION}
C {lab_pin.sym} 1740 2450 0 1 {name=l177 lab=VSS}
T {wire load} 1700 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 2680 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 60 2650 0 1 {name=l178 lab=VIN}
C {lab_pin.sym} 60 2710 0 1 {name=l179 lab=VSS}
T {wire load} 20 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 2680 0 0 {name=CW12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 2650 0 1 {name=l180 lab=VTH}
C {lab_pin.sym} 480 2710 0 1 {name=l181 lab=VSS}
T {wire load} 440 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 2680 0 0 {name=CW13 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 2650 0 1 {name=l182 lab=TESTB}
C {lab_pin.sym} 900 2710 0 1 {name=l183 lab=VSS}
T {wire load} 860 2730 0 0 0.2 0.2 {}
