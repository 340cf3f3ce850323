v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode first stage} 60 -520 0 0 0.5 0.5 {}
T {8 uA, 1.6 times
the bias diode} 580 -330 0 0 0.2 0.2 {layer=8}
T {200 um2, weak inversion for
gm/Id near 22 and low flicker} 100 -240 0 0 0.2 0.2 {layer=8}
T {matched to MP1, well on VDD
so the body effect lifts TAIL
above the fold at 0.15 V in} 640 -170 0 0 0.2 0.2 {layer=8}
T {6 uA, L of 3 um cuts the gm and
flicker noise the larger current
adds, pole well above crossover} 790 -340 0 0 0.2 0.2 {layer=8}
T {6 uA at the former density, wide
for a low saturation voltage under
the small v1 headroom at ff, 125 C} 790 -230 0 0 0.2 0.2 {layer=8}
T {6 uA at the density of the
former 2 uA cascodes, keeps the
fold node level and the fold pole} 810 -80 0 0 0.2 0.2 {layer=8}
T {matched to MN5} 860 110 0 0 0.2 0.2 {layer=8}
T {matched to MP3} 1470 -320 0 0 0.2 0.2 {layer=8}
T {matched to MP5} 1470 -210 0 0 0.2 0.2 {layer=8}
T {matched to MN3} 1470 -60 0 0 0.2 0.2 {layer=8}
T {10 uA, 1.25 times the 8 uA tail, so a
slewing pair cannot cut off a cascode,
240 um2 at the bias diode's density
so the vbnc replica still tracks} 1470 90 0 0 0.2 0.2 {layer=8}
T {load mirror} 1170 -360 0 0 0.3 0.3 {}
T {cascodes} 1170 -250 0 0 0.3 0.3 {}
T {fold sinks} 1170 160 0 0 0.3 0.3 {}
T {tail and input pair} 300 -400 0 0 0.3 0.3 {}
N 60 -420 1360 -420 {lab=VDD}
N 60 300 1360 300 {lab=VSS}
N 420 -420 420 -330 {lab=VDD}
N 420 -300 430 -300 {lab=VDD}
N 430 -300 430 -330 {lab=VDD}
N 430 -330 420 -330 {lab=VDD}
N 60 -300 380 -300 {lab=VBP}
N 420 -270 420 -220 {lab=TAIL}
N 360 -180 360 -220 {lab=TAIL}
N 360 -220 540 -220 {lab=TAIL}
N 540 -220 540 -180 {lab=TAIL}
N 60 -150 320 -150 {lab=INP}
N 60 -80 480 -80 {lab=INM}
N 480 -80 480 -150 {lab=INM}
N 480 -150 500 -150 {lab=INM}
N 360 -150 370 -150 {lab=VDD}
N 370 -150 370 -40 {lab=VDD}
N 370 -40 550 -40 {lab=VDD}
N 540 -150 550 -150 {lab=VDD}
N 550 -40 550 -150 {lab=VDD}
N 550 -150 550 -420 {lab=VDD}
N 540 -120 540 20 {lab=FOLDB}
N 540 20 1060 20 {lab=FOLDB}
N 360 -120 360 60 {lab=FOLDA}
N 360 60 1360 60 {lab=FOLDA}
N 1060 -420 1060 -330 {lab=VDD}
N 1060 -300 1050 -300 {lab=VDD}
N 1050 -300 1050 -330 {lab=VDD}
N 1050 -330 1060 -330 {lab=VDD}
N 1060 -190 1050 -190 {lab=VDD}
N 1050 -190 1050 -300 {lab=VDD}
N 1060 -270 1060 -220 {lab=PSA}
N 1060 -160 1060 -70 {lab=MIR}
N 1060 -10 1060 90 {lab=FOLDB}
N 1060 120 1050 120 {lab=VSS}
N 1050 120 1050 150 {lab=VSS}
N 1050 150 1060 150 {lab=VSS}
N 1060 -40 1050 -40 {lab=VSS}
N 1050 -40 1050 120 {lab=VSS}
N 1060 150 1060 300 {lab=VSS}
N 1360 -420 1360 -330 {lab=VDD}
N 1360 -300 1370 -300 {lab=VDD}
N 1370 -300 1370 -330 {lab=VDD}
N 1370 -330 1360 -330 {lab=VDD}
N 1360 -190 1370 -190 {lab=VDD}
N 1370 -190 1370 -300 {lab=VDD}
N 1360 -270 1360 -220 {lab=PSB}
N 1360 -160 1360 -70 {lab=V1}
N 1360 -10 1360 90 {lab=FOLDA}
N 1360 120 1370 120 {lab=VSS}
N 1370 120 1370 150 {lab=VSS}
N 1370 150 1360 150 {lab=VSS}
N 1360 -40 1370 -40 {lab=VSS}
N 1370 -40 1370 120 {lab=VSS}
N 1360 150 1360 300 {lab=VSS}
N 1360 -115 1640 -115 {lab=V1}
N 1100 -300 1320 -300 {lab=MIR}
N 1140 -300 1140 -115 {lab=MIR}
N 1140 -115 1060 -115 {lab=MIR}
N 1100 -190 1320 -190 {lab=VBPC}
N 1100 -40 1320 -40 {lab=VBNC}
N 1100 120 1320 120 {lab=VBN}
N 60 230 1200 230 {lab=VBN}
N 1200 230 1200 120 {lab=VBN}
C {iopin.sym} 60 -420 0 1 {name=p0 lab=VDD}
C {iopin.sym} 60 300 0 1 {name=p1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP0 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {ipin.sym} 60 -300 0 0 {name=p3 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -150 0 0 {name=MP1 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -150 0 0 {name=MP2 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 470 -220 0 0 {name=l6 lab=TAIL}
C {ipin.sym} 60 -150 0 0 {name=p7 lab=INP}
C {ipin.sym} 60 -80 0 0 {name=p8 lab=INM}
C {lab_wire.sym} 700 20 0 0 {name=l9 lab=FOLDB}
C {lab_wire.sym} 700 60 0 0 {name=l10 lab=FOLDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -300 0 1 {name=MP3 l=3u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -190 0 1 {name=MP5 l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -40 0 1 {name=MN3 l=1u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 120 0 1 {name=MN6 l=8u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1060 -245 0 1 {name=l15 lab=PSA}
C {lab_wire.sym} 1060 -100 0 1 {name=l16 lab=MIR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -300 0 0 {name=MP4 l=3u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -190 0 0 {name=MP6 l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -40 0 0 {name=MN4 l=1u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 120 0 0 {name=MN5 l=8u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1360 -245 0 1 {name=l21 lab=PSB}
C {opin.sym} 1640 -115 0 0 {name=p22 lab=V1}
C {lab_wire.sym} 1250 -190 0 0 {name=l23 lab=VBPC}
C {lab_wire.sym} 1250 -40 0 0 {name=l24 lab=VBNC}
C {ipin.sym} 60 230 0 0 {name=p25 lab=VBN}
C {ipin.sym} 60 -380 0 0 {name=p26 lab=VBPC}
C {ipin.sym} 60 -350 0 0 {name=p27 lab=VBNC}
