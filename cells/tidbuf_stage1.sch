v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode first stage} 0 -200 0 0 0.5 0.5 {}
T {Typed out by tools/net2sch.py from cells/tidbuf_stage1.net, edit that file instead} 0 -160 0 0 0.25 0.25 {}
C {iopin.sym} 0 -80 0 0 {name=p0 lab=VDD}
C {iopin.sym} 120 -80 0 0 {name=p1 lab=VSS}
C {iopin.sym} 240 -80 0 0 {name=p2 lab=INP}
C {iopin.sym} 360 -80 0 0 {name=p3 lab=INM}
C {iopin.sym} 480 -80 0 0 {name=p4 lab=V1}
C {iopin.sym} 600 -80 0 0 {name=p5 lab=VBN}
C {iopin.sym} 720 -80 0 0 {name=p6 lab=VBNC}
C {iopin.sym} 840 -80 0 0 {name=p7 lab=VBP}
C {iopin.sym} 960 -80 0 0 {name=p8 lab=VBPC}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 80 0 0 {name=MP0 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 110 0 1 {name=l0 lab=TAIL}
C {lab_pin.sym} 40 80 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 80 50 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 80 80 0 1 {name=l3 lab=VDD}
T {8 uA, 1.6 times the bias diode} 20 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 80 0 0 {name=MP1 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 110 0 1 {name=l4 lab=FOLDA}
C {lab_pin.sym} 460 80 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 500 50 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 500 80 0 1 {name=l7 lab=VDD}
T {200 um2, weak inversion for gm/Id near 22 and low flicker} 440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 80 0 0 {name=MP2 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 110 0 1 {name=l8 lab=FOLDB}
C {lab_pin.sym} 880 80 0 0 {name=l9 lab=INM}
C {lab_pin.sym} 920 50 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 920 80 0 1 {name=l11 lab=VDD}
T {matched to MP1, well on VDD so the body effect lifts TAIL above the fold at 0.15 V in} 860 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 80 0 0 {name=MN5 l=8u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 50 0 1 {name=l12 lab=FOLDA}
C {lab_pin.sym} 1300 80 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 1340 110 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1340 80 0 1 {name=l15 lab=VSS}
T {6 uA, 144 um2 and moderate gm for low noise} 1280 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 80 0 0 {name=MN6 l=8u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 50 0 1 {name=l16 lab=FOLDB}
C {lab_pin.sym} 1720 80 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 1760 110 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1760 80 0 1 {name=l19 lab=VSS}
T {matched to MN5} 1700 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 340 0 0 {name=MN3 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 310 0 1 {name=l20 lab=MIR}
C {lab_pin.sym} 40 340 0 0 {name=l21 lab=VBNC}
C {lab_pin.sym} 80 370 0 1 {name=l22 lab=FOLDB}
C {lab_pin.sym} 80 340 0 1 {name=l23 lab=VSS}
T {2 uA near weak inversion for a high fold pole} 20 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 340 0 0 {name=MN4 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 310 0 1 {name=l24 lab=V1}
C {lab_pin.sym} 460 340 0 0 {name=l25 lab=VBNC}
C {lab_pin.sym} 500 370 0 1 {name=l26 lab=FOLDA}
C {lab_pin.sym} 500 340 0 1 {name=l27 lab=VSS}
T {matched to MN3} 440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 340 0 0 {name=MP5 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l28 lab=MIR}
C {lab_pin.sym} 880 340 0 0 {name=l29 lab=VBPC}
C {lab_pin.sym} 920 310 0 1 {name=l30 lab=PSA}
C {lab_pin.sym} 920 340 0 1 {name=l31 lab=VDD}
T {wide for a low saturation voltage under the small v1 headroom at ff, 125 C} 860 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 340 0 0 {name=MP6 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l32 lab=V1}
C {lab_pin.sym} 1300 340 0 0 {name=l33 lab=VBPC}
C {lab_pin.sym} 1340 310 0 1 {name=l34 lab=PSB}
C {lab_pin.sym} 1340 340 0 1 {name=l35 lab=VDD}
T {matched to MP5} 1280 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 340 0 0 {name=MP3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 370 0 1 {name=l36 lab=PSA}
C {lab_pin.sym} 1720 340 0 0 {name=l37 lab=MIR}
C {lab_pin.sym} 1760 310 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1760 340 0 1 {name=l39 lab=VDD}
T {small gate keeps the mirror pole far above crossover} 1700 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 600 0 0 {name=MP4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 630 0 1 {name=l40 lab=PSB}
C {lab_pin.sym} 40 600 0 0 {name=l41 lab=MIR}
C {lab_pin.sym} 80 570 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 80 600 0 1 {name=l43 lab=VDD}
T {matched to MP3} 20 650 0 0 0.2 0.2 {}
