v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Screen input transmission gates} 60 -420 0 0 0.5 0.5 {}
T {twice the NMOS} 240 60 0 0 0.2 0.2 {layer=8}
T {drives two switch gates} 240 285 0 0 0.2 0.2 {layer=8}
T {wire load} 460 270 0 0 0.2 0.2 {layer=8}
T {opposite charge injection,
same width as MRN} 300 -110 0 0 0.2 0.2 {layer=8}
T {0.63 kOhm at 0.35 V,
slow and cold} 380 100 0 0 0.2 0.2 {layer=8}
T {matched to MRP} 990 -175 0 0 0.2 0.2 {layer=8}
T {matched to MRN} 990 155 0 0 0.2 0.2 {layer=8}
T {wire load} 1240 130 0 0 0.2 0.2 {layer=8}
N 220 -320 220 90 {lab=VDD}
N 220 120 230 120 {lab=VDD}
N 230 120 230 90 {lab=VDD}
N 230 90 220 90 {lab=VDD}
N 220 270 220 320 {lab=VSS}
N 220 240 230 240 {lab=VSS}
N 230 240 230 270 {lab=VSS}
N 230 270 220 270 {lab=VSS}
N 220 150 220 210 {lab=TESTB}
N 60 180 140 180 {lab=TEST}
N 180 120 140 120 {lab=TEST}
N 140 120 140 240 {lab=TEST}
N 140 240 180 240 {lab=TEST}
N 220 180 440 180 {lab=TESTB}
N 440 180 440 210 {lab=TESTB}
N 440 270 440 320 {lab=VSS}
N 580 -50 580 50 {lab=VREF_IN}
N 580 -110 580 -140 {lab=VINP}
N 580 -140 720 -140 {lab=VINP}
N 720 -140 720 140 {lab=VINP}
N 720 140 580 140 {lab=VINP}
N 580 140 580 110 {lab=VINP}
N 580 -80 570 -80 {lab=VDD}
N 570 -80 570 -320 {lab=VDD}
N 580 80 570 80 {lab=VSS}
N 570 80 570 320 {lab=VSS}
N 620 -80 640 -80 {lab=TEST}
N 620 80 640 80 {lab=TESTB}
N 60 0 580 0 {lab=VREF_IN}
N 980 -50 980 50 {lab=VTEST}
N 980 -110 980 -140 {lab=VINP}
N 980 -140 1120 -140 {lab=VINP}
N 1120 -140 1120 140 {lab=VINP}
N 1120 140 980 140 {lab=VINP}
N 980 140 980 110 {lab=VINP}
N 980 -80 970 -80 {lab=VDD}
N 970 -80 970 -320 {lab=VDD}
N 980 80 970 80 {lab=VSS}
N 970 80 970 320 {lab=VSS}
N 1020 -80 1040 -80 {lab=TESTB}
N 1020 80 1040 80 {lab=TEST}
N 60 -200 840 -200 {lab=VTEST}
N 840 -200 840 0 {lab=VTEST}
N 840 0 980 0 {lab=VTEST}
N 720 140 720 200 {lab=VINP}
N 720 200 1120 200 {lab=VINP}
N 1120 200 1120 140 {lab=VINP}
N 1120 0 1340 0 {lab=VINP}
N 1220 0 1220 70 {lab=VINP}
N 1220 130 1220 320 {lab=VSS}
N 60 -320 970 -320 {lab=VDD}
N 60 320 1220 320 {lab=VSS}
C {iopin.sym} 60 -320 0 1 {name=p0 lab=VDD}
C {iopin.sym} 60 320 0 1 {name=p1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 60 180 0 0 {name=p4 lab=TEST}
C {sg13g2_pr/cap_cpara.sym} 440 240 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
C {lab_wire.sym} 340 180 0 0 {name=l6 lab=TESTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 1 {name=MRP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 1 {name=MRN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -80 0 1 {name=l9 lab=TEST}
C {lab_pin.sym} 640 80 0 1 {name=l10 lab=TESTB}
C {ipin.sym} 60 0 0 0 {name=p11 lab=VREF_IN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -80 0 1 {name=MTP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 80 0 1 {name=MTN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -80 0 1 {name=l14 lab=TESTB}
C {lab_pin.sym} 1040 80 0 1 {name=l15 lab=TEST}
C {ipin.sym} 60 -200 0 0 {name=p16 lab=VTEST}
C {sg13g2_pr/cap_cpara.sym} 1220 100 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {opin.sym} 1340 0 0 0 {name=p18 lab=VINP}
