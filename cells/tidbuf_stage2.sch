v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-source second stage} 0 -200 0 0 0.5 0.5 {}
T {Typed out by tools/net2sch.py from cells/tidbuf_stage2.net, edit that file instead} 0 -160 0 0 0.25 0.25 {}
C {iopin.sym} 0 -80 0 0 {name=p0 lab=VDD}
C {iopin.sym} 120 -80 0 0 {name=p1 lab=VSS}
C {iopin.sym} 240 -80 0 0 {name=p2 lab=V1}
C {iopin.sym} 360 -80 0 0 {name=p3 lab=V2}
C {iopin.sym} 480 -80 0 0 {name=p4 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 80 0 0 {name=MP21 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 110 0 1 {name=l0 lab=N2}
C {lab_pin.sym} 40 80 0 0 {name=l1 lab=V1}
C {lab_pin.sym} 80 50 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 80 80 0 1 {name=l3 lab=VDD}
T {13 uA at gm/Id near 15, M30 is five of these} 20 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 80 0 0 {name=MN22 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 50 0 1 {name=l4 lab=N2}
C {lab_pin.sym} 460 80 0 0 {name=l5 lab=N2}
C {lab_pin.sym} 500 110 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 500 80 0 1 {name=l7 lab=VSS}
T {mirror diode, W/L 8 for a low saturation voltage} 440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 80 0 0 {name=MN23 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 50 0 1 {name=l8 lab=V2}
C {lab_pin.sym} 880 80 0 0 {name=l9 lab=N2}
C {lab_pin.sym} 920 110 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 920 80 0 1 {name=l11 lab=VSS}
T {matched to MN22, stays saturated with v2 near 0.2 V at ff, 125 C} 860 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 80 0 0 {name=MP24 l=2u w=26u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 110 0 1 {name=l12 lab=V2}
C {lab_pin.sym} 1300 80 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 1340 50 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1340 80 0 1 {name=l15 lab=VDD}
T {13 uA load, 2.6 times the bias diode} 1280 130 0 0 0.2 0.2 {}
