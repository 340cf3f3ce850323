v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Buffer bias generator} 60 -520 0 0 0.5 0.5 {}
T {5 uA at the fold
sinks' density} 60 240 0 0 0.2 0.2 {layer=8}
T {50 kOhm, isolates
the pin from vbn} 340 120 0 0 0.2 0.2 {layer=8}
T {1.35 pF vbn
decoupling} 395 345 0 0 0.2 0.2 {layer=8}
T {wire load} 515 345 0 0 0.2 0.2 {layer=8}
T {3 uA, three fifths of IREF} 715 165 0 0 0.2 0.2 {layer=8}
T {0.5 uA/um, the density
of every vbp copy} 360 -200 0 0 0.2 0.2 {layer=8}
T {vbp decoupling to
the rail it follows} 460 -310 0 0 0.2 0.2 {layer=8}
T {3 uA, three fifths of IREF} 955 235 0 0 0.2 0.2 {layer=8}
T {replica of the load cascodes
at their density} 1035 -215 0 0 0.2 0.2 {layer=8}
T {triode, gives the load mirror
its saturation voltage and
leaves the rest to MP5 and MP6} 1035 -360 0 0 0.2 0.2 {layer=8}
T {vbpc decoupling} 1275 -80 0 0 0.2 0.2 {layer=8}
T {wire load} 1315 130 0 0 0.2 0.2 {layer=8}
T {wire load} 1435 -10 0 0 0.2 0.2 {layer=8}
T {3 uA copy of MP1} 1690 -190 0 0 0.2 0.2 {layer=8}
T {replica of the fold cascodes
at their density} 1690 30 0 0 0.2 0.2 {layer=8}
T {triode, its drop tracks the
fold sinks' saturation voltage
over temperature} 1690 150 0 0 0.2 0.2 {layer=8}
T {vbnc decoupling} 1915 135 0 0 0.2 0.2 {layer=8}
T {wire load} 2075 135 0 0 0.2 0.2 {layer=8}
N 60 100 200 100 {lab=IREF}
N 200 100 200 150 {lab=IREF}
N 240 180 260 180 {lab=IREF}
N 260 180 260 100 {lab=IREF}
N 200 180 190 180 {lab=VSS}
N 190 180 190 210 {lab=VSS}
N 190 210 200 210 {lab=VSS}
N 200 210 200 380 {lab=VSS}
N 200 100 320 100 {lab=IREF}
N 320 100 320 190 {lab=IREF}
N 320 250 320 280 {lab=VBN}
N 320 280 860 280 {lab=VBN}
N 380 340 380 380 {lab=VSS}
N 500 340 500 380 {lab=VSS}
N 540 280 540 180 {lab=VBN}
N 540 180 580 180 {lab=VBN}
N 620 180 630 180 {lab=VSS}
N 630 180 630 210 {lab=VSS}
N 630 210 620 210 {lab=VSS}
N 620 210 620 380 {lab=VSS}
N 620 -160 630 -160 {lab=VDD}
N 630 -160 630 -190 {lab=VDD}
N 630 -190 620 -190 {lab=VDD}
N 620 -190 620 -420 {lab=VDD}
N 580 -160 560 -160 {lab=VBP}
N 560 -160 560 -80 {lab=VBP}
N 560 -80 620 -80 {lab=VBP}
N 620 -80 740 -80 {lab=VBP}
N 620 -130 620 -80 {lab=VBP}
N 620 -80 620 150 {lab=VBP}
N 740 -290 740 -420 {lab=VDD}
N 740 -230 740 -80 {lab=VBP}
N 860 280 860 180 {lab=VBN}
N 860 180 900 180 {lab=VBN}
N 940 180 950 180 {lab=VSS}
N 950 180 950 210 {lab=VSS}
N 950 210 940 210 {lab=VSS}
N 940 210 940 380 {lab=VSS}
N 940 -320 950 -320 {lab=VDD}
N 950 -320 950 -350 {lab=VDD}
N 950 -350 940 -350 {lab=VDD}
N 940 -350 940 -420 {lab=VDD}
N 940 -190 950 -190 {lab=VDD}
N 950 -190 950 -320 {lab=VDD}
N 940 -290 940 -220 {lab=XP}
N 900 -320 880 -320 {lab=VBPC}
N 880 -320 880 -100 {lab=VBPC}
N 880 -100 940 -100 {lab=VBPC}
N 900 -190 880 -190 {lab=VBPC}
N 940 -160 940 -100 {lab=VBPC}
N 940 -100 940 -10 {lab=VBPC}
N 940 -10 940 150 {lab=VBPC}
N 1260 -70 1260 -420 {lab=VDD}
N 940 -10 1260 -10 {lab=VBPC}
N 1260 -10 1300 -10 {lab=VBPC}
N 1300 -10 1300 70 {lab=VBPC}
N 1300 130 1300 380 {lab=VSS}
N 1560 -160 1570 -160 {lab=VDD}
N 1570 -160 1570 -190 {lab=VDD}
N 1570 -190 1560 -190 {lab=VDD}
N 1560 -190 1560 -420 {lab=VDD}
N 1560 -130 1560 -60 {lab=VBNC}
N 1560 -60 1560 0 {lab=VBNC}
N 1560 0 1560 30 {lab=VBNC}
N 1560 90 1560 150 {lab=XN}
N 1560 180 1570 180 {lab=VSS}
N 1570 180 1570 210 {lab=VSS}
N 1570 210 1560 210 {lab=VSS}
N 1560 210 1560 380 {lab=VSS}
N 1560 60 1570 60 {lab=VSS}
N 1570 60 1570 180 {lab=VSS}
N 1520 60 1480 60 {lab=VBNC}
N 1480 60 1480 180 {lab=VBNC}
N 1480 180 1520 180 {lab=VBNC}
N 1480 60 1480 0 {lab=VBNC}
N 1480 0 1560 0 {lab=VBNC}
N 1520 -160 1400 -160 {lab=VBP}
N 1420 -160 1420 -70 {lab=VBP}
N 1420 -10 1420 380 {lab=VSS}
N 1560 -60 2200 -60 {lab=VBNC}
N 1900 -60 1900 70 {lab=VBNC}
N 1900 130 1900 380 {lab=VSS}
N 2060 -60 2060 70 {lab=VBNC}
N 2060 130 2060 380 {lab=VSS}
N 60 -420 1560 -420 {lab=VDD}
N 60 380 2060 380 {lab=VSS}
C {iopin.sym} 60 -420 0 1 {name=p0 lab=VDD}
C {iopin.sym} 60 380 0 1 {name=p1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 180 0 1 {name=MN0 l=8u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 60 100 0 0 {name=p3 lab=IREF}
C {sg13g2_pr/rhigh.sym} 320 220 0 0 {name=R0 w=0.5u l=18u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 460 280 0 0 {name=l5 lab=VBN}
C {sg13g2_pr/cap_cmim.sym} 380 310 0 0 {name=C0 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 500 310 0 0 {name=CW0 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=MN1 l=8u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=MP1 l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 620 40 0 1 {name=l10 lab=VBP}
C {sg13g2_pr/cap_cmim.sym} 740 -260 0 0 {name=C1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 180 0 0 {name=MN7 l=8u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -190 0 0 {name=MPA l=1u w=16.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -320 0 0 {name=MPB l=2u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 940 -255 0 1 {name=l15 lab=XP}
C {lab_wire.sym} 940 60 0 1 {name=l16 lab=VBPC}
C {sg13g2_pr/cap_cmim.sym} 1260 -40 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 100 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -160 0 0 {name=MP2 l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 60 0 0 {name=MNA l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 180 0 0 {name=MNB l=8u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1560 120 0 1 {name=l22 lab=XN}
C {lab_pin.sym} 1400 -160 0 0 {name=l23 lab=VBP}
C {sg13g2_pr/cap_cpara.sym} 1420 -40 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {opin.sym} 2200 -60 0 0 {name=p25 lab=VBNC}
C {sg13g2_pr/cap_cmim.sym} 1900 100 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2060 100 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {opin.sym} 2200 -300 0 0 {name=p28 lab=VBN}
C {opin.sym} 2200 -260 0 0 {name=p29 lab=VBP}
C {opin.sym} 2200 -220 0 0 {name=p30 lab=VBPC}
