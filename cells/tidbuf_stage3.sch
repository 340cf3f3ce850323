v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-AB output stage} 60 -420 0 0 0.5 0.5 {}
T {feedforward M30 on v1, sink M3 on v2,
pull-up MPU from a translinear control
and MP31 for the slew, both from v2} 60 -360 0 0 0.25 0.25 {}
T {bias diode of M30,
one 4 um finger} 40 -210 0 0 0.2 0.2 {layer=8}
T {22 fingers, 22 times MPR:
idles near 25 uA} 240 -210 0 0 0.2 0.2 {layer=8}
T {copy of M3 at 1/24,
senses its current} 440 240 0 0 0.2 0.2 {layer=8}
T {12 um at 0.13 um for a small Cp2,
about 0.5 mS at 30 uA} 240 240 0 0 0.2 0.2 {layer=8}
T {1 uA, a quarter of the
bias diode's current} 40 240 0 0 0.2 0.2 {layer=8}
T {translinear loop, all 4 um at 0.13 um:
VSG(MPU) + VSG(MD) = VSG(MA) + VSG(MB),
so I(MPU) I(M3) stays near a constant
and MPU idles near 4 uA while M3 carries
the load's current} 440 -260 0 0 0.2 0.2 {layer=8}
T {0.5 uA sets the product} 1040 240 0 0 0.2 0.2 {layer=8}
T {six MD units, up to about
100 uA held from v2} 1440 -210 0 0 0.2 0.2 {layer=8}
T {follower of v2, 3 uA so that
it drives CF and CS quickly} 1640 -210 0 0 0.2 0.2 {layer=8}
T {slew pull-up, 48 fingers,
off near 2 uA at rest} 2040 -210 0 0 0.2 0.2 {layer=8}
T {0.05 uA: MP31's quiescent
is about 2 uA} 2240 240 0 0 0.2 0.2 {layer=8}
T {about 730 Ohm of rhigh: limits MP31's gm and
current, higher at cold, where the slew pull-up
rang into 50 pF, and lower at 125 C, where it
must supply the slewing current} 2160 560 0 0 0.2 0.2 {layer=8}
T {couples v2's follower to PG, so that
MPU follows fast steps of v2 and
holds its gm under a held load} 1360 460 0 0 0.2 0.2 {layer=8}
T {couples the follower to MP31's gate,
1.7 pF against about 0.2 pF of gate} 1640 460 0 0 0.2 0.2 {layer=8}
T {about 1.1 MOhm in four bars, like RB} 1880 320 0 0 0.2 0.2 {layer=8}
T {about 1.1 MOhm in four bars, corner
near 30 kHz, far below GBW/20} 380 320 0 0 0.2 0.2 {layer=8}
T {couples v1 to M30's gate, 4 pF
against about 0.5 pF of gate} 200 460 0 0 0.2 0.2 {layer=8}
C {iopin.sym} 60 -500 0 1 {name=p0 lab=VDD}
C {iopin.sym} 60 -470 0 1 {name=p1 lab=VSS}
C {ipin.sym} 260 -500 0 0 {name=p2 lab=V1}
C {ipin.sym} 260 -470 0 0 {name=p3 lab=V2}
C {ipin.sym} 460 -500 0 0 {name=p4 lab=VBN}
C {ipin.sym} 460 -470 0 0 {name=p5 lab=VBP}
C {opin.sym} 660 -500 0 0 {name=p6 lab=VOUT}
C {opin.sym} 660 -470 0 0 {name=p7 lab=VB30}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPR l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=VB30}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=VB30}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP30 l=0.5u w=88u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=G30}
C {lab_pin.sym} 320 -70 0 1 {name=l7 lab=VOUT}
C {lab_pin.sym} 320 -100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MKD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 -100 0 0 {name=l10 lab=KD}
C {lab_pin.sym} 520 -70 0 1 {name=l11 lab=KD}
C {lab_pin.sym} 520 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MKM l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 680 -100 0 0 {name=l14 lab=KD}
C {lab_pin.sym} 720 -70 0 1 {name=l15 lab=PG}
C {lab_pin.sym} 720 -100 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 880 -100 0 0 {name=l18 lab=A}
C {lab_pin.sym} 920 -70 0 1 {name=l19 lab=A}
C {lab_pin.sym} 920 -100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l21 lab=A}
C {lab_pin.sym} 1080 -100 0 0 {name=l22 lab=B}
C {lab_pin.sym} 1120 -70 0 1 {name=l23 lab=B}
C {lab_pin.sym} 1120 -100 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l25 lab=PG}
C {lab_pin.sym} 1280 -100 0 0 {name=l26 lab=B}
C {lab_pin.sym} 1320 -70 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1320 -100 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MPU l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1480 -100 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 1520 -70 0 1 {name=l31 lab=VOUT}
C {lab_pin.sym} 1520 -100 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=MFS l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1680 -100 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 1720 -70 0 1 {name=l35 lab=F}
C {lab_pin.sym} 1720 -100 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=MF l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l37 lab=F}
C {lab_pin.sym} 1880 -100 0 0 {name=l38 lab=V2}
C {lab_pin.sym} 1920 -70 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1920 -100 0 1 {name=l40 lab=F}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MP31 l=0.13u w=192u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l41 lab=S31}
C {lab_pin.sym} 2080 -100 0 0 {name=l42 lab=G31}
C {lab_pin.sym} 2120 -70 0 1 {name=l43 lab=VOUT}
C {lab_pin.sym} 2120 -100 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -100 0 0 {name=MPR31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2280 -100 0 0 {name=l46 lab=VB31}
C {lab_pin.sym} 2320 -70 0 1 {name=l47 lab=VB31}
C {lab_pin.sym} 2320 -100 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=MNR l=8u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l49 lab=VB30}
C {lab_pin.sym} 80 150 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 120 180 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 120 150 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MN3 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l53 lab=VOUT}
C {lab_pin.sym} 280 150 0 0 {name=l54 lab=V2}
C {lab_pin.sym} 320 180 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=MK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l57 lab=KD}
C {lab_pin.sym} 480 150 0 0 {name=l58 lab=V2}
C {lab_pin.sym} 520 180 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 520 150 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=MQ l=8u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l61 lab=B}
C {lab_pin.sym} 1080 150 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 1120 180 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1120 150 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 150 0 0 {name=MQ31 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 120 0 1 {name=l65 lab=VB31}
C {lab_pin.sym} 2280 150 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 2320 180 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2320 150 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 420 0 0 {name=CC model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 300 390 0 0 {name=l69 lab=V1}
C {lab_pin.sym} 300 450 0 0 {name=l70 lab=G30}
C {sg13g2_pr/rhigh.sym} 400 420 0 0 {name=RB1 w=0.5u l=92u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 390 0 1 {name=l71 lab=G30}
C {lab_pin.sym} 400 450 0 1 {name=l72 lab=R1}
C {sg13g2_pr/rhigh.sym} 500 420 0 0 {name=RB2 w=0.5u l=92u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 390 0 1 {name=l73 lab=R1}
C {lab_pin.sym} 500 450 0 1 {name=l74 lab=R2}
C {sg13g2_pr/rhigh.sym} 600 420 0 0 {name=RB3 w=0.5u l=92u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 390 0 1 {name=l75 lab=R2}
C {lab_pin.sym} 600 450 0 1 {name=l76 lab=R3}
C {sg13g2_pr/rhigh.sym} 700 420 0 0 {name=RB4 w=0.5u l=92u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 390 0 1 {name=l77 lab=R3}
C {lab_pin.sym} 700 450 0 1 {name=l78 lab=VB30}
C {sg13g2_pr/cap_cmim.sym} 1500 420 0 0 {name=CF model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 390 0 0 {name=l79 lab=F}
C {lab_pin.sym} 1500 450 0 0 {name=l80 lab=PG}
C {sg13g2_pr/cap_cmim.sym} 1700 420 0 0 {name=CS model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 390 0 0 {name=l81 lab=F}
C {lab_pin.sym} 1700 450 0 0 {name=l82 lab=G31}
C {sg13g2_pr/rhigh.sym} 1900 420 0 0 {name=RC1 w=0.5u l=92u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 390 0 1 {name=l83 lab=G31}
C {lab_pin.sym} 1900 450 0 1 {name=l84 lab=C1}
C {sg13g2_pr/rhigh.sym} 2000 420 0 0 {name=RC2 w=0.5u l=92u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 390 0 1 {name=l85 lab=C1}
C {lab_pin.sym} 2000 450 0 1 {name=l86 lab=C2}
C {sg13g2_pr/rhigh.sym} 2100 420 0 0 {name=RC3 w=0.5u l=92u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 390 0 1 {name=l87 lab=C2}
C {lab_pin.sym} 2100 450 0 1 {name=l88 lab=C3}
C {sg13g2_pr/rhigh.sym} 2200 420 0 0 {name=RC4 w=0.5u l=92u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 390 0 1 {name=l89 lab=C3}
C {lab_pin.sym} 2200 450 0 1 {name=l90 lab=VB31}
C {sg13g2_pr/rhigh.sym} 2400 620 0 0 {name=RS31 w=4u l=2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 590 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2400 650 0 1 {name=l92 lab=S31}
