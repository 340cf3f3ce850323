v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS output stage with feedforward} 60 -300 0 0 0.5 0.5 {}
T {7.5 times MP21, sets the quiescent
current by ratio; 98 uA rather than 65 uA,
because at 65 uA the slew helper alone left
up to 6.6% overshoot at ff_cold with 50 pF} 430 -110 0 0 0.2 0.2 {layer=8}
T {98 uA, gm3 near 1.3 mS
wide for a low saturation
voltage at 0.15 V out
short L for a small Cp2} 430 50 0 0 0.2 0.2 {layer=8}
T {rising-slew helper} 760 -250 0 0 0.3 0.3 {}
T {NMOS follower, sources the slewing
current into VOUT so that v1 barely
moves and the output does not
overshoot when the slew ends (20 to
25% into 150 pF without it)} 780 -180 0 0 0.2 0.2 {layer=8}
T {about 1.3 kOhm (typical) of degeneration,
limits the helper's gm so the inner
Miller loop stays stable while it
conducts (undegenerated it rang at
30 MHz at ff_cold with 50 pF)} 900 -20 0 0 0.2 0.2 {layer=8}
T {1 uA, pulls SG up once MK
carries less, that is once M3
is below about 11 uA} 1200 -185 0 0 0.2 0.2 {layer=8}
T {1/11 copy of M3, tells when M3
has nearly turned off, which only
happens while the output slews
up into a large load} 1200 115 0 0 0.2 0.2 {layer=8}
N 60 -200 1520 -200 {lab=VDD}
N 320 -200 320 -110 {lab=VDD}
N 320 -80 330 -80 {lab=VDD}
N 330 -80 330 -110 {lab=VDD}
N 330 -110 320 -110 {lab=VDD}
N 60 200 1520 200 {lab=VSS}
N 320 200 320 110 {lab=VSS}
N 320 80 330 80 {lab=VSS}
N 330 80 330 110 {lab=VSS}
N 330 110 320 110 {lab=VSS}
N 320 -50 320 50 {lab=VOUT}
N 320 0 560 0 {lab=VOUT}
N 60 -80 280 -80 {lab=V1}
N 60 80 280 80 {lab=V2}
N 740 -200 740 -90 {lab=VDD}
N 740 -60 730 -60 {lab=VSS}
N 730 -60 730 200 {lab=VSS}
N 740 -30 740 -10 {lab=SH}
N 740 -10 800 -10 {lab=SH}
N 800 50 800 80 {lab=VOUT}
N 800 80 840 80 {lab=VOUT}
N 780 -60 1520 -60 {lab=SG}
N 1520 -200 1520 -160 {lab=VDD}
N 1520 -130 1530 -130 {lab=VDD}
N 1530 -130 1530 -160 {lab=VDD}
N 1530 -160 1520 -160 {lab=VDD}
N 1520 -100 1520 70 {lab=SG}
N 1440 -130 1480 -130 {lab=VBP}
N 1520 200 1520 130 {lab=VSS}
N 1520 100 1530 100 {lab=VSS}
N 1530 100 1530 130 {lab=VSS}
N 1530 130 1520 130 {lab=VSS}
N 1440 100 1480 100 {lab=V2}
C {iopin.sym} 60 -200 0 1 {name=p0 lab=VDD}
C {iopin.sym} 60 200 0 1 {name=p1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MP30 l=0.5u w=120u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=MN3 l=0.25u w=44u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {opin.sym} 560 0 0 0 {name=p4 lab=VOUT}
C {ipin.sym} 60 -80 0 0 {name=p5 lab=V1}
C {ipin.sym} 60 80 0 0 {name=p6 lab=V2}
C {ipin.sym} 60 -140 0 0 {name=p7 lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -60 0 1 {name=MH l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 800 20 0 0 {name=RH w=1u l=0.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 780 -10 0 0 {name=l10 lab=SH}
C {lab_pin.sym} 840 80 0 1 {name=l11 lab=VOUT}
C {lab_wire.sym} 1160 -60 0 0 {name=l12 lab=SG}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -130 0 0 {name=MI l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -130 0 0 {name=l14 lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MK l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 100 0 0 {name=l16 lab=V2}
