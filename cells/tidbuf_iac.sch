v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Impedance adapting compensation} 60 -260 0 0 0.5 0.5 {}
T {Cm 6.9 pF, bottom plate on
the low-impedance output; a
quarter above the first 5.6 pF,
so that the fast and hot
crossings keep their overshoot
under 5% into 150 pF} 470 -110 0 0 0.2 0.2 {layer=8}
T {Ra 210 kOhm sets the inner
loop at gm2 Ra gm3 / CL, three times
the class-A stage's Ra for a gm3
near 0.5 mS} 40 120 0 0 0.2 0.2 {layer=8}
T {Ca 0.66 pF, Ra-Ca doublet
near 1.1 MHz} 630 250 0 0 0.2 0.2 {layer=8}
T {high range, switched in by tidbuf_range} 780 -300 0 0 0.3 0.3 {}
T {Cm2 14 pF as four 48.3 um units, because
one MIM may not exceed 5625 um2; bottom
plate on VOUT like Cm; joins Cm in the high
range (19.6 pF), so the gain-bandwidth falls
about 3.5 times for loads up to 500 pF} 920 -210 0 0 0.2 0.2 {layer=8}
T {Ca2 5 pF, raises Ca eight times in the
high range, which keeps the Ra-Ca zero
near 0.13 MHz well below the slower
inner loop} 730 30 0 0 0.2 0.2 {layer=8}
T {a port, because Ca2's
switch joins it here} 80 250 0 0 0.2 0.2 {layer=8}
N 60 -140 400 -140 {lab=V1}
N 400 -140 400 -110 {lab=V1}
N 400 -50 400 0 {lab=VOUT}
N 400 0 640 0 {lab=VOUT}
N 60 80 240 80 {lab=V2}
N 240 80 240 110 {lab=V2}
N 240 170 240 240 {lab=RAC}
N 240 240 560 240 {lab=RAC}
N 60 240 240 240 {lab=RAC}
N 800 -210 800 -240 {lab=CM2}
N 800 -240 1100 -240 {lab=CM2}
N 800 -150 800 -40 {lab=VOUT}
N 800 -40 560 -40 {lab=VOUT}
N 560 -40 560 0 {lab=VOUT}
N 1000 90 1000 60 {lab=CA2}
N 1000 60 1100 60 {lab=CA2}
N 1000 150 1000 340 {lab=VSS}
N 560 340 1000 340 {lab=VSS}
N 60 340 560 340 {lab=VSS}
N 560 340 560 300 {lab=VSS}
C {iopin.sym} 60 340 0 1 {name=p0 lab=VSS}
C {ipin.sym} 60 -140 0 0 {name=p1 lab=V1}
C {sg13g2_pr/cap_cmim.sym} 400 -80 0 0 {name=CM model=cap_cmim w=68u l=68u m=1 spiceprefix=X}
C {opin.sym} 640 0 0 0 {name=p3 lab=VOUT}
C {ipin.sym} 60 80 0 0 {name=p4 lab=V2}
C {sg13g2_pr/rhigh.sym} 240 140 0 0 {name=RA w=1u l=147u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 560 270 0 0 {name=CA model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {lab_wire.sym} 400 240 0 0 {name=l7 lab=RAC}
C {iopin.sym} 60 240 0 1 {name=p8 lab=RAC}
C {sg13g2_pr/cap_cmim.sym} 800 -180 0 0 {name=CM2 model=cap_cmim w=48.3u l=48.3u m=4 spiceprefix=X}
C {iopin.sym} 1100 -240 0 0 {name=p10 lab=CM2}
C {sg13g2_pr/cap_cmim.sym} 1000 120 0 0 {name=CA2 model=cap_cmim w=57.8u l=57.8u m=1 spiceprefix=X}
C {iopin.sym} 1100 60 0 0 {name=p12 lab=CA2}
