v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS output stage with feedforward} 60 -300 0 0 0.5 0.5 {}
T {feedforward bias} 160 -250 0 0 0.3 0.3 {}
T {bias diode of M30,
same 4 um finger} 260 -130 0 0 0.2 0.2 {layer=8}
T {fold sinks' device, 14 fingers:
M30 idles near 120 uA, above a
held 100 uA load (10 fingers left
a limit cycle at ss_cold)} 60 140 0 0 0.2 0.2 {layer=8}
T {about 1.1 MOhm in four bars, corner
near 30 kHz, far below GBW/20} 440 -70 0 0 0.2 0.2 {layer=8}
T {couples v1 to M30's gate, 4 pF
against about 0.6 pF of gate} 520 -175 0 0 0.2 0.2 {layer=8}
T {feedforward pull-up, 7.5 times
the bias diode MPR, sets the
quiescent current by ratio} 1130 -110 0 0 0.2 0.2 {layer=8}
T {ten 4 um fingers, MRZ in the
replica is one of them
short L for a small Cp2} 1130 50 0 0 0.2 0.2 {layer=8}
T {rising-slew helper} 1460 -250 0 0 0.3 0.3 {}
T {NMOS follower, sources the slewing
current into VOUT so that v1 barely
moves and the output does not
overshoot when the slew ends (20 to
25% into 150 pF without it)} 1480 -180 0 0 0.2 0.2 {layer=8}
T {about 4.4 kOhm (typical) of degeneration,
limits the helper's gm so the inner
Miller loop stays stable while it
conducts, also under a held load
beyond M30's current (1.3 kOhm left
a limit cycle at ss_cold, 100 uA)} 1600 -20 0 0 0.2 0.2 {layer=8}
T {1 uA, pulls SG up once MK
carries less, that is once M3
is below about 10 uA} 1900 -185 0 0 0.2 0.2 {layer=8}
T {1/10 copy of M3, tells when M3
has nearly turned off, which only
happens while the output slews
up into a large load} 1900 115 0 0 0.2 0.2 {layer=8}
N 60 -200 2220 -200 {lab=VDD}
N 60 200 2220 200 {lab=VSS}
N 180 -200 180 -110 {lab=VDD}
N 180 -80 170 -80 {lab=VDD}
N 170 -80 170 -110 {lab=VDD}
N 170 -110 180 -110 {lab=VDD}
N 220 -80 240 -80 {lab=VB30}
N 240 -80 240 -20 {lab=VB30}
N 240 -20 180 -20 {lab=VB30}
N 180 -50 180 50 {lab=VB30}
N 180 80 190 80 {lab=VSS}
N 190 80 190 110 {lab=VSS}
N 190 110 180 110 {lab=VSS}
N 180 110 180 200 {lab=VSS}
N 60 80 140 80 {lab=VBN}
N 180 0 410 0 {lab=VB30}
N 260 0 260 140 {lab=VB30}
N 260 140 300 140 {lab=VB30}
N 470 0 530 0 {lab=R3}
N 590 0 650 0 {lab=R2}
N 710 0 770 0 {lab=R1}
N 830 0 860 0 {lab=G30}
N 860 0 860 -80 {lab=G30}
N 860 -80 980 -80 {lab=G30}
N 860 -140 860 -160 {lab=V1}
N 860 -160 820 -160 {lab=V1}
N 1020 -200 1020 -110 {lab=VDD}
N 1020 -80 1030 -80 {lab=VDD}
N 1030 -80 1030 -110 {lab=VDD}
N 1030 -110 1020 -110 {lab=VDD}
N 1020 200 1020 110 {lab=VSS}
N 1020 80 1030 80 {lab=VSS}
N 1030 80 1030 110 {lab=VSS}
N 1030 110 1020 110 {lab=VSS}
N 1020 -50 1020 50 {lab=VOUT}
N 1020 0 1260 0 {lab=VOUT}
N 940 80 980 80 {lab=V2}
N 1440 -200 1440 -90 {lab=VDD}
N 1440 -60 1430 -60 {lab=VSS}
N 1430 -60 1430 200 {lab=VSS}
N 1440 -30 1440 -10 {lab=SH}
N 1440 -10 1500 -10 {lab=SH}
N 1500 50 1500 80 {lab=VOUT}
N 1500 80 1540 80 {lab=VOUT}
N 1480 -60 2220 -60 {lab=SG}
N 2220 -200 2220 -160 {lab=VDD}
N 2220 -130 2230 -130 {lab=VDD}
N 2230 -130 2230 -160 {lab=VDD}
N 2230 -160 2220 -160 {lab=VDD}
N 2220 -100 2220 70 {lab=SG}
N 2140 -130 2180 -130 {lab=VBP}
N 2220 200 2220 130 {lab=VSS}
N 2220 100 2230 100 {lab=VSS}
N 2230 100 2230 130 {lab=VSS}
N 2230 130 2220 130 {lab=VSS}
N 2140 100 2180 100 {lab=V2}
C {iopin.sym} 60 -200 0 1 {name=p0 lab=VDD}
C {iopin.sym} 60 200 0 1 {name=p1 lab=VSS}
C {ipin.sym} 60 -160 0 0 {name=p2 lab=V1}
C {ipin.sym} 60 -80 0 0 {name=p3 lab=VBP}
C {ipin.sym} 60 80 0 0 {name=p4 lab=VBN}
C {ipin.sym} 60 -120 0 0 {name=p5 lab=V2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -80 0 0 {name=MP30 l=0.5u w=120u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 80 0 0 {name=MN3 l=0.25u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -60 0 1 {name=MH l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1500 20 0 0 {name=RH w=1u l=3u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -130 0 0 {name=MI l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MK l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 860 -110 0 0 {name=CC model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 800 0 1 0 {name=RB1 w=0.5u l=92u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 680 0 1 0 {name=RB2 w=0.5u l=92u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 560 0 1 0 {name=RB3 w=0.5u l=92u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 440 0 1 0 {name=RB4 w=0.5u l=92u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 1 {name=MPR l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 80 0 0 {name=MNR l=8u w=42u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {opin.sym} 1260 0 0 0 {name=p6 lab=VOUT}
C {opin.sym} 300 140 0 0 {name=p7 lab=VB30}
C {lab_pin.sym} 820 -160 0 0 {name=l8 lab=V1}
C {lab_wire.sym} 940 -80 0 0 {name=l9 lab=G30}
C {lab_wire.sym} 760 0 0 0 {name=l10 lab=R1}
C {lab_wire.sym} 640 0 0 0 {name=l11 lab=R2}
C {lab_wire.sym} 520 0 0 0 {name=l12 lab=R3}
C {lab_pin.sym} 940 80 0 0 {name=l13 lab=V2}
C {lab_wire.sym} 1480 -10 0 0 {name=l14 lab=SH}
C {lab_pin.sym} 1540 80 0 1 {name=l15 lab=VOUT}
C {lab_wire.sym} 1860 -60 0 0 {name=l16 lab=SG}
C {lab_pin.sym} 2140 -130 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 2140 100 0 0 {name=l18 lab=V2}
