v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Screen input transmission gates} 0 -200 0 0 0.5 0.5 {}
T {Typed out by tools/net2sch.py from cells/tidbuf_tgate.net, edit that file instead} 0 -160 0 0 0.25 0.25 {}
C {iopin.sym} 0 -80 0 0 {name=p0 lab=VDD}
C {iopin.sym} 120 -80 0 0 {name=p1 lab=VSS}
C {iopin.sym} 240 -80 0 0 {name=p2 lab=VREF_IN}
C {iopin.sym} 360 -80 0 0 {name=p3 lab=VTEST}
C {iopin.sym} 480 -80 0 0 {name=p4 lab=TEST}
C {iopin.sym} 600 -80 0 0 {name=p5 lab=VINP}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 80 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 50 0 1 {name=l0 lab=TESTB}
C {lab_pin.sym} 40 80 0 0 {name=l1 lab=TEST}
C {lab_pin.sym} 80 110 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 80 80 0 1 {name=l3 lab=VSS}
T {drives two switch gates} 20 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 80 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 110 0 1 {name=l4 lab=TESTB}
C {lab_pin.sym} 460 80 0 0 {name=l5 lab=TEST}
C {lab_pin.sym} 500 50 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 500 80 0 1 {name=l7 lab=VDD}
T {twice the NMOS} 440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 80 0 0 {name=MRN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 50 0 1 {name=l8 lab=VREF_IN}
C {lab_pin.sym} 880 80 0 0 {name=l9 lab=TESTB}
C {lab_pin.sym} 920 110 0 1 {name=l10 lab=VINP}
C {lab_pin.sym} 920 80 0 1 {name=l11 lab=VSS}
T {0.63 kOhm at 0.35 V, slow and cold} 860 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 80 0 0 {name=MRP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 110 0 1 {name=l12 lab=VREF_IN}
C {lab_pin.sym} 1300 80 0 0 {name=l13 lab=TEST}
C {lab_pin.sym} 1340 50 0 1 {name=l14 lab=VINP}
C {lab_pin.sym} 1340 80 0 1 {name=l15 lab=VDD}
T {opposite charge injection, same width as MRN} 1280 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 80 0 0 {name=MTN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 50 0 1 {name=l16 lab=VTEST}
C {lab_pin.sym} 1720 80 0 0 {name=l17 lab=TEST}
C {lab_pin.sym} 1760 110 0 1 {name=l18 lab=VINP}
C {lab_pin.sym} 1760 80 0 1 {name=l19 lab=VSS}
T {matched to MRN} 1700 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 340 0 0 {name=MTP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 370 0 1 {name=l20 lab=VTEST}
C {lab_pin.sym} 40 340 0 0 {name=l21 lab=TESTB}
C {lab_pin.sym} 80 310 0 1 {name=l22 lab=VINP}
C {lab_pin.sym} 80 340 0 1 {name=l23 lab=VDD}
T {matched to MRP} 20 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 340 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 310 0 1 {name=l24 lab=VINP}
C {lab_pin.sym} 480 370 0 1 {name=l25 lab=VSS}
T {wire load} 440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 340 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 310 0 1 {name=l26 lab=TESTB}
C {lab_pin.sym} 900 370 0 1 {name=l27 lab=VSS}
T {wire load} 860 390 0 0 0.2 0.2 {}
