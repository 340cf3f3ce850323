v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS output stage with feedforward} 0 -200 0 0 0.5 0.5 {}
T {Typed out by tools/net2sch.py from cells/tidbuf_stage3.net, edit that file instead} 0 -160 0 0 0.25 0.25 {}
C {iopin.sym} 0 -80 0 0 {name=p0 lab=VDD}
C {iopin.sym} 120 -80 0 0 {name=p1 lab=VSS}
C {iopin.sym} 240 -80 0 0 {name=p2 lab=V1}
C {iopin.sym} 360 -80 0 0 {name=p3 lab=V2}
C {iopin.sym} 480 -80 0 0 {name=p4 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 80 0 0 {name=MN3 l=0.25u w=44u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 50 0 1 {name=l0 lab=VOUT}
C {lab_pin.sym} 40 80 0 0 {name=l1 lab=V2}
C {lab_pin.sym} 80 110 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 80 80 0 1 {name=l3 lab=VSS}
T {65 uA, gm3 near 1 mS, wide for a low saturation voltage at 0.15 V out, short L for a small Cp2} 20 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 80 0 0 {name=MP30 l=0.5u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 110 0 1 {name=l4 lab=VOUT}
C {lab_pin.sym} 460 80 0 0 {name=l5 lab=V1}
C {lab_pin.sym} 500 50 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 500 80 0 1 {name=l7 lab=VDD}
T {five times MP21, sets the quiescent current by ratio} 440 130 0 0 0.2 0.2 {}
