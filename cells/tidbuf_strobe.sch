v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Strobe buffer} 0 -200 0 0 0.5 0.5 {}
T {Typed out by tools/net2sch.py from cells/tidbuf_strobe.net, edit that file instead} 0 -160 0 0 0.25 0.25 {}
C {iopin.sym} 0 -80 0 0 {name=p0 lab=VDD}
C {iopin.sym} 120 -80 0 0 {name=p1 lab=VSS}
C {iopin.sym} 240 -80 0 0 {name=p2 lab=IN}
C {iopin.sym} 360 -80 0 0 {name=p3 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 80 0 0 {name=MAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 50 0 1 {name=l0 lab=MID}
C {lab_pin.sym} 40 80 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 80 110 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 80 80 0 1 {name=l3 lab=VSS}
T {light load on the bridge} 20 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 80 0 0 {name=MAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 110 0 1 {name=l4 lab=MID}
C {lab_pin.sym} 460 80 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 500 50 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 500 80 0 1 {name=l7 lab=VDD}
T {twice the NMOS} 440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 80 0 0 {name=MBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 50 0 1 {name=l8 lab=OUT}
C {lab_pin.sym} 880 80 0 0 {name=l9 lab=MID}
C {lab_pin.sym} 920 110 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 920 80 0 1 {name=l11 lab=VSS}
T {fan-out of four} 860 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 80 0 0 {name=MBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 110 0 1 {name=l12 lab=OUT}
C {lab_pin.sym} 1300 80 0 0 {name=l13 lab=MID}
C {lab_pin.sym} 1340 50 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1340 80 0 1 {name=l15 lab=VDD}
T {twice the NMOS} 1280 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1740 80 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1740 50 0 1 {name=l16 lab=MID}
C {lab_pin.sym} 1740 110 0 1 {name=l17 lab=VSS}
T {wire load} 1700 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 340 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 60 310 0 1 {name=l18 lab=OUT}
C {lab_pin.sym} 60 370 0 1 {name=l19 lab=VSS}
T {wire load} 20 390 0 0 0.2 0.2 {}
