v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Impedance adapting compensation} 0 -200 0 0 0.5 0.5 {}
T {Typed out by tools/net2sch.py from cells/tidbuf_iac.net, edit that file instead} 0 -160 0 0 0.25 0.25 {}
C {iopin.sym} 0 -80 0 0 {name=p0 lab=VSS}
C {iopin.sym} 120 -80 0 0 {name=p1 lab=V1}
C {iopin.sym} 240 -80 0 0 {name=p2 lab=V2}
C {iopin.sym} 360 -80 0 0 {name=p3 lab=VOUT}
C {sg13g2_pr/rhigh.sym} 60 80 0 0 {name=RA w=1u l=49u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 50 0 1 {name=l0 lab=V2}
C {lab_pin.sym} 60 110 0 1 {name=l1 lab=RAC}
T {Ra 70 kOhm sets the inner loop at gm2 Ra gm3 / CL} 20 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 80 0 0 {name=CA model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 480 50 0 1 {name=l2 lab=RAC}
C {lab_pin.sym} 480 110 0 1 {name=l3 lab=VSS}
T {Ca 2 pF, Ra-Ca doublet near 1.1 MHz} 440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 80 0 0 {name=CM model=cap_cmim w=61u l=61u m=1 spiceprefix=X}
C {lab_pin.sym} 900 50 0 1 {name=l4 lab=V1}
C {lab_pin.sym} 900 110 0 1 {name=l5 lab=VOUT}
T {Cm 5.6 pF, bottom plate on the low-impedance output} 860 130 0 0 0.2 0.2 {}
