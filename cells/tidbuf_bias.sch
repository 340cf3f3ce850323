v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Buffer bias generator} 0 -200 0 0 0.5 0.5 {}
T {Typed out by tools/net2sch.py from cells/tidbuf_bias.net, edit that file instead} 0 -160 0 0 0.25 0.25 {}
C {iopin.sym} 0 -80 0 0 {name=p0 lab=VDD}
C {iopin.sym} 120 -80 0 0 {name=p1 lab=VSS}
C {iopin.sym} 240 -80 0 0 {name=p2 lab=IREF}
C {iopin.sym} 360 -80 0 0 {name=p3 lab=VBN}
C {iopin.sym} 480 -80 0 0 {name=p4 lab=VBNC}
C {iopin.sym} 600 -80 0 0 {name=p5 lab=VBP}
C {iopin.sym} 720 -80 0 0 {name=p6 lab=VBPC}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 80 0 0 {name=MN0 l=8u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 50 0 1 {name=l0 lab=IREF}
C {lab_pin.sym} 40 80 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 80 110 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 80 80 0 1 {name=l3 lab=VSS}
T {5 uA at the fold sinks' density} 20 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 480 80 0 0 {name=R0 w=0.5u l=18u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 50 0 1 {name=l4 lab=IREF}
C {lab_pin.sym} 480 110 0 1 {name=l5 lab=VBN}
T {50 kOhm, isolates the pin from vbn} 440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 80 0 0 {name=C0 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 900 50 0 1 {name=l6 lab=VBN}
C {lab_pin.sym} 900 110 0 1 {name=l7 lab=VSS}
T {1.35 pF vbn decoupling} 860 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 80 0 0 {name=MN1 l=8u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 50 0 1 {name=l8 lab=VBP}
C {lab_pin.sym} 1300 80 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 1340 110 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1340 80 0 1 {name=l11 lab=VSS}
T {5 uA copy of IREF} 1280 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 80 0 0 {name=MP1 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 110 0 1 {name=l12 lab=VBP}
C {lab_pin.sym} 1720 80 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 1760 50 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1760 80 0 1 {name=l15 lab=VDD}
T {0.5 uA/um, the density of every vbp copy} 1700 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 340 0 0 {name=C1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 60 310 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 60 370 0 1 {name=l17 lab=VBP}
T {vbp decoupling to the rail it follows} 20 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 340 0 0 {name=MN7 l=8u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 310 0 1 {name=l18 lab=VBPC}
C {lab_pin.sym} 460 340 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 500 370 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 500 340 0 1 {name=l21 lab=VSS}
T {5 uA copy of IREF} 440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 340 0 0 {name=MPA l=1u w=28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l22 lab=VBPC}
C {lab_pin.sym} 880 340 0 0 {name=l23 lab=VBPC}
C {lab_pin.sym} 920 310 0 1 {name=l24 lab=XP}
C {lab_pin.sym} 920 340 0 1 {name=l25 lab=VDD}
T {replica of the load cascodes at their density} 860 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 340 0 0 {name=MPB l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l26 lab=XP}
C {lab_pin.sym} 1300 340 0 0 {name=l27 lab=VBPC}
C {lab_pin.sym} 1340 310 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1340 340 0 1 {name=l29 lab=VDD}
T {triode, gives the load mirror its saturation voltage and leaves the rest to MP5 and MP6} 1280 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 340 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 310 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1740 370 0 1 {name=l31 lab=VBPC}
T {vbpc decoupling} 1700 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 600 0 0 {name=MP2 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 630 0 1 {name=l32 lab=VBNC}
C {lab_pin.sym} 40 600 0 0 {name=l33 lab=VBP}
C {lab_pin.sym} 80 570 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 80 600 0 1 {name=l35 lab=VDD}
T {5 uA copy of MP1} 20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=MNA l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l36 lab=VBNC}
C {lab_pin.sym} 460 600 0 0 {name=l37 lab=VBNC}
C {lab_pin.sym} 500 630 0 1 {name=l38 lab=XN}
C {lab_pin.sym} 500 600 0 1 {name=l39 lab=VSS}
T {replica of the fold cascodes at their density} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNB l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l40 lab=XN}
C {lab_pin.sym} 880 600 0 0 {name=l41 lab=VBNC}
C {lab_pin.sym} 920 630 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l43 lab=VSS}
T {triode, its drop tracks the fold sinks' saturation voltage over temperature} 860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 600 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l44 lab=VBNC}
C {lab_pin.sym} 1320 630 0 1 {name=l45 lab=VSS}
T {vbnc decoupling} 1280 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1740 600 0 0 {name=CW0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1740 570 0 1 {name=l46 lab=VBN}
C {lab_pin.sym} 1740 630 0 1 {name=l47 lab=VSS}
T {wire load} 1700 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 860 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 60 830 0 1 {name=l48 lab=VBP}
C {lab_pin.sym} 60 890 0 1 {name=l49 lab=VSS}
T {wire load} 20 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 860 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 830 0 1 {name=l50 lab=VBNC}
C {lab_pin.sym} 480 890 0 1 {name=l51 lab=VSS}
T {wire load} 440 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 860 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 830 0 1 {name=l52 lab=VBPC}
C {lab_pin.sym} 900 890 0 1 {name=l53 lab=VSS}
T {wire load} 860 910 0 0 0.2 0.2 {}
