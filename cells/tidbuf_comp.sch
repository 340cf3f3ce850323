v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM screen comparator} 60 -820 0 0 0.5 0.5 {}
T {eight 5 pF units make 40 pF
against the pair kickback} 500 425 0 0 0.2 0.2 {layer=8}
T {wire load} 215 260 0 0 0.2 0.2 {layer=8}
T {wire load} 335 140 0 0 0.2 0.2 {layer=8}
T {twice the NMOS} 740 -380 0 0 0.2 0.2 {layer=8}
T {light load on
the TEST pin} 740 -40 0 0 0.2 0.2 {layer=8}
T {wire load} 855 70 0 0 0.2 0.2 {layer=8}
T {twice the NMOS for
even edges} 1100 -380 0 0 0.2 0.2 {layer=8}
T {drives the tail and
four reset gates} 1100 -60 0 0 0.2 0.2 {layer=8}
T {wire load} 1155 70 0 0 0.2 0.2 {layer=8}
T {fast pull-up, paced to the
pair turn-off at reset} 1420 -400 0 0 0.2 0.2 {layer=8}
T {slow pull-down, paced
to the pair turn-on} 1420 -40 0 0 0.2 0.2 {layer=8}
T {wire load} 2255 30 0 0 0.2 0.2 {layer=8}
T {same gate area as M1, so the
charge cancels at every corner} 1640 -180 0 0 0.2 0.2 {layer=8}
T {same gate area as M2} 1980 -180 0 0 0.2 0.2 {layer=8}
T {kickback neutralization} 1400 -660 0 0 0.3 0.3 {}
T {The dummies hold the channel charge of a fully-on pair while the strobe
is low and give it back as NEUT falls, which cancels the charge that the
pair draws from VIN and VTH as it turns on. NEUT falls through a long NMOS
at the pace of the starved tail, because a fast edge only turns the kick around.} 1400 160 0 0 0.2 0.2 {layer=8}
T {starved tail, slow integration gives
the pair gain over the latch offset} 2840 -480 0 0 0.2 0.2 {layer=8}
T {16 um2 with L=1u for
about 1.5 mV 3-sigma} 2470 -470 0 0 0.2 0.2 {layer=8}
T {matched to M1} 3470 -420 0 0 0.2 0.2 {layer=8}
T {L=0.5u keeps the 2 nm
length error small} 2500 -280 0 0 0.2 0.2 {layer=8}
T {matched to M3} 3460 -280 0 0 0.2 0.2 {layer=8}
T {small load on the outputs
keeps the pair gain up} 2500 20 0 0 0.2 0.2 {layer=8}
T {matched to M5} 3430 -40 0 0 0.2 0.2 {layer=8}
T {clears P1 within the
strobe low time} 2430 220 0 0 0.2 0.2 {layer=8}
T {clears OUTN} 2630 220 0 0 0.2 0.2 {layer=8}
T {matched to MR3} 3530 220 0 0 0.2 0.2 {layer=8}
T {matched to MR1} 3730 220 0 0 0.2 0.2 {layer=8}
T {wire loads} 2860 460 0 0 0.2 0.2 {layer=8}
T {light, equal
load on OUTP} 4000 -40 0 0 0.2 0.2 {layer=8}
T {twice the NMOS} 4000 -380 0 0 0.2 0.2 {layer=8}
T {drives one
NOR input} 4400 -40 0 0 0.2 0.2 {layer=8}
T {twice the NMOS} 4400 -380 0 0 0.2 0.2 {layer=8}
T {matched to MSN1} 4800 -40 0 0 0.2 0.2 {layer=8}
T {matched to MSP1} 4800 -380 0 0 0.2 0.2 {layer=8}
T {matched to MSN2} 5200 -40 0 0 0.2 0.2 {layer=8}
T {matched to MSP2} 5200 -380 0 0 0.2 0.2 {layer=8}
T {output buffers} 3960 -660 0 0 0.3 0.3 {}
T {The latch outputs see only these inverters, whose state is the same at
every strobe. Driving the NOR latch directly loads OUTP and OUTN by the
held decision and moves the trip point with it.} 3960 160 0 0 0.2 0.2 {layer=8}
T {NOR SR latch} 5500 -660 0 0 0.3 0.3 {}
T {TESTB is a third input on the Q side, so the latch holds FAIL while TEST is low
and a screen whose strobe never arrives cannot show an old decision. SET and
RESET still see equal loads.} 5500 160 0 0 0.2 0.2 {layer=8}
T {opens the pull-up while TEST is low} 5840 -600 0 0 0.2 0.2 {layer=8}
T {series stack} 5930 -460 0 0 0.2 0.2 {layer=8}
T {series stack} 5930 -340 0 0 0.2 0.2 {layer=8}
T {minimum NOR, holds only} 5570 0 0 0 0.2 0.2 {layer=8}
T {minimum NOR} 5830 0 0 0 0.2 0.2 {layer=8}
T {clears Q while
TEST is low} 6070 0 0 0 0.2 0.2 {layer=8}
T {SET at the same stack
place as RESET} 6530 -460 0 0 0.2 0.2 {layer=8}
T {mirror of the Q side} 6530 -340 0 0 0.2 0.2 {layer=8}
T {mirror of the
Q side} 6430 0 0 0 0.2 0.2 {layer=8}
T {mirror of the
Q side} 6670 0 0 0 0.2 0.2 {layer=8}
T {wire load} 6155 -10 0 0 0.2 0.2 {layer=8}
T {wire load} 6835 -10 0 0 0.2 0.2 {layer=8}
T {twice the NMOS} 7060 -320 0 0 0.2 0.2 {layer=8}
T {drives the sequencer
bridge and its wire} 7060 0 0 0 0.2 0.2 {layer=8}
T {wire load} 7275 -10 0 0 0.2 0.2 {layer=8}
N 60 140 200 140 {lab=VIN}
N 200 140 200 200 {lab=VIN}
N 200 260 200 540 {lab=VSS}
N 60 20 480 20 {lab=VTH}
N 320 20 320 80 {lab=VTH}
N 320 140 320 540 {lab=VSS}
N 480 20 480 350 {lab=VTH}
N 480 410 480 540 {lab=VSS}
N 720 -330 720 -700 {lab=VDD}
N 720 -70 720 540 {lab=VSS}
N 720 -300 730 -300 {lab=VDD}
N 730 -300 730 -330 {lab=VDD}
N 730 -330 720 -330 {lab=VDD}
N 720 -100 730 -100 {lab=VSS}
N 730 -100 730 -70 {lab=VSS}
N 730 -70 720 -70 {lab=VSS}
N 720 -270 720 -130 {lab=TESTB}
N 680 -300 640 -300 {lab=TEST}
N 640 -300 640 -100 {lab=TEST}
N 640 -100 680 -100 {lab=TEST}
N 60 -200 640 -200 {lab=TEST}
N 720 -200 900 -200 {lab=TESTB}
N 840 -200 840 10 {lab=TESTB}
N 840 70 840 540 {lab=VSS}
N 1080 -330 1080 -700 {lab=VDD}
N 1080 -70 1080 540 {lab=VSS}
N 1080 -300 1090 -300 {lab=VDD}
N 1090 -300 1090 -330 {lab=VDD}
N 1090 -330 1080 -330 {lab=VDD}
N 1080 -100 1090 -100 {lab=VSS}
N 1090 -100 1090 -70 {lab=VSS}
N 1090 -70 1080 -70 {lab=VSS}
N 1080 -270 1080 -130 {lab=CLKB}
N 1040 -300 1000 -300 {lab=STROBE}
N 1000 -300 1000 -100 {lab=STROBE}
N 1000 -100 1040 -100 {lab=STROBE}
N 60 -600 1320 -600 {lab=STROBE}
N 1320 -600 1320 -300 {lab=STROBE}
N 1000 -600 1000 -300 {lab=STROBE}
N 1080 -200 1160 -200 {lab=CLKB}
N 1140 -200 1140 10 {lab=CLKB}
N 1140 70 1140 540 {lab=VSS}
N 1400 -330 1400 -700 {lab=VDD}
N 1400 -70 1400 540 {lab=VSS}
N 1400 -300 1410 -300 {lab=VDD}
N 1410 -300 1410 -330 {lab=VDD}
N 1410 -330 1400 -330 {lab=VDD}
N 1400 -100 1410 -100 {lab=VSS}
N 1410 -100 1410 -70 {lab=VSS}
N 1410 -70 1400 -70 {lab=VSS}
N 1400 -270 1400 -130 {lab=NEUT}
N 1360 -300 1320 -300 {lab=STROBE}
N 1320 -300 1320 -100 {lab=STROBE}
N 1320 -100 1360 -100 {lab=STROBE}
N 1760 -330 1760 -360 {lab=NEUT}
N 1760 -360 1620 -360 {lab=NEUT}
N 1620 -360 1620 -240 {lab=NEUT}
N 1620 -240 1760 -240 {lab=NEUT}
N 1760 -240 1760 -270 {lab=NEUT}
N 1760 -300 1770 -300 {lab=VDD}
N 1770 -300 1770 -700 {lab=VDD}
N 1720 -300 1700 -300 {lab=VIN}
N 1400 -200 1620 -200 {lab=NEUT}
N 1620 -200 1620 -240 {lab=NEUT}
N 1760 -240 1760 -200 {lab=NEUT}
N 2100 -330 2100 -360 {lab=NEUT}
N 2100 -360 1960 -360 {lab=NEUT}
N 1960 -360 1960 -240 {lab=NEUT}
N 1960 -240 2100 -240 {lab=NEUT}
N 2100 -240 2100 -270 {lab=NEUT}
N 2100 -300 2110 -300 {lab=VDD}
N 2110 -300 2110 -700 {lab=VDD}
N 2060 -300 2040 -300 {lab=VTH}
N 1760 -200 1960 -200 {lab=NEUT}
N 1960 -200 1960 -240 {lab=NEUT}
N 2100 -240 2100 -200 {lab=NEUT}
N 2100 -200 2240 -200 {lab=NEUT}
N 2240 -200 2240 -30 {lab=NEUT}
N 2240 30 2240 540 {lab=VSS}
N 3050 -610 3050 -700 {lab=VDD}
N 3050 -580 3060 -580 {lab=VDD}
N 3060 -580 3060 -610 {lab=VDD}
N 3060 -610 3050 -610 {lab=VDD}
N 3010 -580 2990 -580 {lab=CLKB}
N 3050 -550 3050 -500 {lab=TAIL}
N 2800 -430 2800 -500 {lab=TAIL}
N 2800 -500 3300 -500 {lab=TAIL}
N 3300 -500 3300 -430 {lab=TAIL}
N 2800 -400 2810 -400 {lab=VDD}
N 2810 -400 2810 -700 {lab=VDD}
N 3300 -400 3290 -400 {lab=VDD}
N 3290 -400 3290 -700 {lab=VDD}
N 2760 -400 2740 -400 {lab=VIN}
N 3340 -400 3360 -400 {lab=VTH}
N 2800 -370 2800 -270 {lab=P1}
N 3300 -370 3300 -270 {lab=P2}
N 2800 -210 2800 -50 {lab=OUTN}
N 3300 -210 3300 -50 {lab=OUTP}
N 2800 10 2800 540 {lab=VSS}
N 3300 10 3300 540 {lab=VSS}
N 2800 -20 2790 -20 {lab=VSS}
N 2790 -20 2790 10 {lab=VSS}
N 2790 10 2800 10 {lab=VSS}
N 3300 -20 3310 -20 {lab=VSS}
N 3310 -20 3310 10 {lab=VSS}
N 3310 10 3300 10 {lab=VSS}
N 2800 -240 2790 -240 {lab=VDD}
N 2790 -240 2790 -190 {lab=VDD}
N 2790 -190 2660 -190 {lab=VDD}
N 2660 -190 2660 -700 {lab=VDD}
N 3300 -240 3310 -240 {lab=VDD}
N 3310 -240 3310 -190 {lab=VDD}
N 3310 -190 3440 -190 {lab=VDD}
N 3440 -190 3440 -700 {lab=VDD}
N 2840 -240 2880 -240 {lab=OUTP}
N 2880 -240 2880 -20 {lab=OUTP}
N 2880 -20 2840 -20 {lab=OUTP}
N 3260 -240 3220 -240 {lab=OUTN}
N 3220 -240 3220 -20 {lab=OUTN}
N 3220 -20 3260 -20 {lab=OUTN}
N 2880 -150 3300 -150 {lab=OUTP}
N 3220 -110 2800 -110 {lab=OUTN}
N 2800 -320 2420 -320 {lab=P1}
N 2420 -320 2420 130 {lab=P1}
N 2420 190 2420 540 {lab=VSS}
N 2420 160 2430 160 {lab=VSS}
N 2430 160 2430 190 {lab=VSS}
N 2430 190 2420 190 {lab=VSS}
N 2380 160 2360 160 {lab=CLKB}
N 2800 -130 2620 -130 {lab=OUTN}
N 2620 -130 2620 130 {lab=OUTN}
N 2620 190 2620 540 {lab=VSS}
N 2620 160 2630 160 {lab=VSS}
N 2630 160 2630 190 {lab=VSS}
N 2630 190 2620 190 {lab=VSS}
N 2580 160 2560 160 {lab=CLKB}
N 3300 -130 3520 -130 {lab=OUTP}
N 3520 -130 3520 130 {lab=OUTP}
N 3520 190 3520 540 {lab=VSS}
N 3520 160 3530 160 {lab=VSS}
N 3530 160 3530 190 {lab=VSS}
N 3530 190 3520 190 {lab=VSS}
N 3480 160 3460 160 {lab=CLKB}
N 3300 -320 3720 -320 {lab=P2}
N 3720 -320 3720 130 {lab=P2}
N 3720 190 3720 540 {lab=VSS}
N 3720 160 3730 160 {lab=VSS}
N 3730 160 3730 190 {lab=VSS}
N 3730 190 3720 190 {lab=VSS}
N 3680 160 3660 160 {lab=CLKB}
N 2860 370 2860 300 {lab=TAIL}
N 2860 430 2860 540 {lab=VSS}
N 2950 370 2950 300 {lab=P1}
N 2950 430 2950 540 {lab=VSS}
N 3040 370 3040 300 {lab=P2}
N 3040 430 3040 540 {lab=VSS}
N 3130 370 3130 300 {lab=OUTP}
N 3130 430 3130 540 {lab=VSS}
N 3220 370 3220 300 {lab=OUTN}
N 3220 430 3220 540 {lab=VSS}
N 3980 -330 3980 -700 {lab=VDD}
N 3980 -70 3980 540 {lab=VSS}
N 3980 -300 3990 -300 {lab=VDD}
N 3990 -300 3990 -330 {lab=VDD}
N 3990 -330 3980 -330 {lab=VDD}
N 3980 -100 3990 -100 {lab=VSS}
N 3990 -100 3990 -70 {lab=VSS}
N 3990 -70 3980 -70 {lab=VSS}
N 3980 -270 3980 -130 {lab=SETB}
N 3940 -300 3900 -300 {lab=OUTP}
N 3900 -300 3900 -100 {lab=OUTP}
N 3900 -100 3940 -100 {lab=OUTP}
N 3420 -130 3900 -130 {lab=OUTP}
N 3980 -200 4300 -200 {lab=SETB}
N 4380 -330 4380 -700 {lab=VDD}
N 4380 -70 4380 540 {lab=VSS}
N 4380 -300 4390 -300 {lab=VDD}
N 4390 -300 4390 -330 {lab=VDD}
N 4390 -330 4380 -330 {lab=VDD}
N 4380 -100 4390 -100 {lab=VSS}
N 4390 -100 4390 -70 {lab=VSS}
N 4390 -70 4380 -70 {lab=VSS}
N 4380 -270 4380 -130 {lab=SET}
N 4340 -300 4300 -300 {lab=SETB}
N 4300 -300 4300 -100 {lab=SETB}
N 4300 -100 4340 -100 {lab=SETB}
N 4380 -200 4440 -200 {lab=SET}
N 4780 -330 4780 -700 {lab=VDD}
N 4780 -70 4780 540 {lab=VSS}
N 4780 -300 4790 -300 {lab=VDD}
N 4790 -300 4790 -330 {lab=VDD}
N 4790 -330 4780 -330 {lab=VDD}
N 4780 -100 4790 -100 {lab=VSS}
N 4790 -100 4790 -70 {lab=VSS}
N 4790 -70 4780 -70 {lab=VSS}
N 4780 -270 4780 -130 {lab=RESETB}
N 4740 -300 4700 -300 {lab=OUTN}
N 4700 -300 4700 -100 {lab=OUTN}
N 4700 -100 4740 -100 {lab=OUTN}
N 4620 -200 4700 -200 {lab=OUTN}
N 4780 -200 5100 -200 {lab=RESETB}
N 5180 -330 5180 -700 {lab=VDD}
N 5180 -70 5180 540 {lab=VSS}
N 5180 -300 5190 -300 {lab=VDD}
N 5190 -300 5190 -330 {lab=VDD}
N 5190 -330 5180 -330 {lab=VDD}
N 5180 -100 5190 -100 {lab=VSS}
N 5190 -100 5190 -70 {lab=VSS}
N 5190 -70 5180 -70 {lab=VSS}
N 5180 -270 5180 -130 {lab=RESET}
N 5140 -300 5100 -300 {lab=RESETB}
N 5100 -300 5100 -100 {lab=RESETB}
N 5100 -100 5140 -100 {lab=RESETB}
N 5180 -200 5240 -200 {lab=RESET}
N 5760 -560 5740 -560 {lab=TESTB}
N 5760 -440 5740 -440 {lab=RESET}
N 5760 -320 5740 -320 {lab=QB}
N 5800 -590 5800 -700 {lab=VDD}
N 5800 -560 5810 -560 {lab=VDD}
N 5810 -560 5810 -590 {lab=VDD}
N 5810 -590 5800 -590 {lab=VDD}
N 5800 -530 5800 -470 {lab=QY}
N 5800 -440 5810 -440 {lab=VDD}
N 5800 -410 5800 -350 {lab=QX}
N 5800 -320 5810 -320 {lab=VDD}
N 5810 -320 5810 -560 {lab=VDD}
N 5800 -290 5800 -150 {lab=Q}
N 5560 -90 5560 -150 {lab=Q}
N 5560 -30 5560 540 {lab=VSS}
N 5560 -60 5570 -60 {lab=VSS}
N 5570 -60 5570 -30 {lab=VSS}
N 5570 -30 5560 -30 {lab=VSS}
N 5520 -60 5500 -60 {lab=RESET}
N 5800 -90 5800 -150 {lab=Q}
N 5800 -30 5800 540 {lab=VSS}
N 5800 -60 5810 -60 {lab=VSS}
N 5810 -60 5810 -30 {lab=VSS}
N 5810 -30 5800 -30 {lab=VSS}
N 5760 -60 5740 -60 {lab=QB}
N 6040 -90 6040 -150 {lab=Q}
N 6040 -30 6040 540 {lab=VSS}
N 6040 -60 6050 -60 {lab=VSS}
N 6050 -60 6050 -30 {lab=VSS}
N 6050 -30 6040 -30 {lab=VSS}
N 6000 -60 5980 -60 {lab=TESTB}
N 5560 -150 6320 -150 {lab=Q}
N 6360 -440 6340 -440 {lab=SET}
N 6400 -470 6400 -700 {lab=VDD}
N 6400 -440 6410 -440 {lab=VDD}
N 6410 -440 6410 -470 {lab=VDD}
N 6410 -470 6400 -470 {lab=VDD}
N 6400 -410 6400 -350 {lab=QBX}
N 6400 -320 6410 -320 {lab=VDD}
N 6410 -320 6410 -440 {lab=VDD}
N 6400 -290 6400 -150 {lab=QB}
N 6400 -90 6400 -150 {lab=QB}
N 6400 -30 6400 540 {lab=VSS}
N 6400 -60 6410 -60 {lab=VSS}
N 6410 -60 6410 -30 {lab=VSS}
N 6410 -30 6400 -30 {lab=VSS}
N 6640 -90 6640 -150 {lab=QB}
N 6640 -30 6640 540 {lab=VSS}
N 6640 -60 6650 -60 {lab=VSS}
N 6650 -60 6650 -30 {lab=VSS}
N 6650 -30 6640 -30 {lab=VSS}
N 6600 -60 6580 -60 {lab=SET}
N 6360 -320 6320 -320 {lab=Q}
N 6320 -320 6320 -60 {lab=Q}
N 6320 -60 6360 -60 {lab=Q}
N 6400 -150 6960 -150 {lab=QB}
N 6140 -150 6140 -90 {lab=Q}
N 6140 -30 6140 540 {lab=VSS}
N 6820 -150 6820 -90 {lab=QB}
N 6820 -30 6820 540 {lab=VSS}
N 7040 -270 7040 -700 {lab=VDD}
N 7040 -30 7040 540 {lab=VSS}
N 7040 -240 7050 -240 {lab=VDD}
N 7050 -240 7050 -270 {lab=VDD}
N 7050 -270 7040 -270 {lab=VDD}
N 7040 -60 7050 -60 {lab=VSS}
N 7050 -60 7050 -30 {lab=VSS}
N 7050 -30 7040 -30 {lab=VSS}
N 7040 -210 7040 -90 {lab=DECISION}
N 7000 -240 6960 -240 {lab=QB}
N 6960 -240 6960 -60 {lab=QB}
N 6960 -60 7000 -60 {lab=QB}
N 7040 -150 7400 -150 {lab=DECISION}
N 7260 -150 7260 -90 {lab=DECISION}
N 7260 -30 7260 540 {lab=VSS}
N 60 -700 7040 -700 {lab=VDD}
N 60 540 7260 540 {lab=VSS}
C {iopin.sym} 60 -700 0 1 {name=p0 lab=VDD}
C {iopin.sym} 60 540 0 1 {name=p1 lab=VSS}
C {ipin.sym} 60 140 0 0 {name=p2 lab=VIN}
C {sg13g2_pr/cap_cpara.sym} 200 230 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
C {ipin.sym} 60 20 0 0 {name=p4 lab=VTH}
C {sg13g2_pr/cap_cpara.sym} 320 110 0 0 {name=CW12 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 380 0 0 {name=CTH model=cap_cmim w=58u l=58u m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 60 -200 0 0 {name=p9 lab=TEST}
C {lab_pin.sym} 900 -200 0 1 {name=l10 lab=TESTB}
C {sg13g2_pr/cap_cpara.sym} 840 40 0 0 {name=CW13 model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -300 0 0 {name=MCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -100 0 0 {name=MCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 60 -600 0 0 {name=p14 lab=STROBE}
C {lab_pin.sym} 1160 -200 0 1 {name=l15 lab=CLKB}
C {sg13g2_pr/cap_cpara.sym} 1140 40 0 0 {name=CW6 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -300 0 0 {name=MNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -100 0 0 {name=MNN l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -300 0 0 {name=MD1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -300 0 0 {name=l20 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -300 0 0 {name=MD2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -300 0 0 {name=l22 lab=VTH}
C {lab_wire.sym} 1520 -200 0 0 {name=l23 lab=NEUT}
C {sg13g2_pr/cap_cpara.sym} 2240 0 0 0 {name=CW7 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3030 -580 0 0 {name=MT l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2990 -580 0 0 {name=l26 lab=CLKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -400 0 0 {name=M1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -400 0 1 {name=M2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 3150 -500 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 2740 -400 0 0 {name=l30 lab=VIN}
C {lab_pin.sym} 3360 -400 0 1 {name=l31 lab=VTH}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 -240 0 1 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -240 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -20 0 1 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -20 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2800 -320 0 1 {name=l36 lab=P1}
C {lab_wire.sym} 3300 -320 0 0 {name=l37 lab=P2}
C {lab_wire.sym} 2800 -80 0 1 {name=l38 lab=OUTN}
C {lab_wire.sym} 3300 -80 0 0 {name=l39 lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 160 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 160 0 0 {name=l41 lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 160 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 160 0 0 {name=l43 lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 160 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 160 0 0 {name=l45 lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 160 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 160 0 0 {name=l47 lab=CLKB}
C {sg13g2_pr/cap_cpara.sym} 2860 400 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2860 300 1 0 {name=l49 lab=TAIL}
C {sg13g2_pr/cap_cpara.sym} 2950 400 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2950 300 1 0 {name=l51 lab=P1}
C {sg13g2_pr/cap_cpara.sym} 3040 400 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3040 300 1 0 {name=l53 lab=P2}
C {sg13g2_pr/cap_cpara.sym} 3130 400 0 0 {name=CW4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3130 300 1 0 {name=l55 lab=OUTP}
C {sg13g2_pr/cap_cpara.sym} 3220 400 0 0 {name=CW5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3220 300 1 0 {name=l57 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 -300 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 -100 0 0 {name=MSN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4160 -200 0 0 {name=l60 lab=SETB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 -300 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 -100 0 0 {name=MSN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 -200 0 1 {name=l63 lab=SET}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 -300 0 0 {name=MRP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 -100 0 0 {name=MRN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -200 0 0 {name=l66 lab=OUTN}
C {lab_wire.sym} 4960 -200 0 0 {name=l67 lab=RESETB}
C {sg13g2_pr/sg13_lv_pmos.sym} 5160 -300 0 0 {name=MRP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5160 -100 0 0 {name=MRN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5240 -200 0 1 {name=l70 lab=RESET}
C {sg13g2_pr/sg13_lv_pmos.sym} 5780 -560 0 0 {name=MQP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 -560 0 0 {name=l72 lab=TESTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 5780 -440 0 0 {name=MQP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 -440 0 0 {name=l74 lab=RESET}
C {sg13g2_pr/sg13_lv_pmos.sym} 5780 -320 0 0 {name=MQP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 -320 0 0 {name=l76 lab=QB}
C {lab_wire.sym} 5800 -500 0 1 {name=l77 lab=QY}
C {lab_wire.sym} 5800 -380 0 1 {name=l78 lab=QX}
C {sg13g2_pr/sg13_lv_nmos.sym} 5540 -60 0 0 {name=MQN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5500 -60 0 0 {name=l80 lab=RESET}
C {sg13g2_pr/sg13_lv_nmos.sym} 5780 -60 0 0 {name=MQN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5740 -60 0 0 {name=l82 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 6020 -60 0 0 {name=MQN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 -60 0 0 {name=l84 lab=TESTB}
C {lab_wire.sym} 5920 -150 0 0 {name=l85 lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 6380 -440 0 0 {name=MBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6340 -440 0 0 {name=l87 lab=SET}
C {sg13g2_pr/sg13_lv_pmos.sym} 6380 -320 0 0 {name=MBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 6400 -380 0 1 {name=l89 lab=QBX}
C {sg13g2_pr/sg13_lv_nmos.sym} 6380 -60 0 0 {name=MBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6620 -60 0 0 {name=MBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6580 -60 0 0 {name=l92 lab=SET}
C {lab_wire.sym} 6520 -150 0 0 {name=l93 lab=QB}
C {sg13g2_pr/cap_cpara.sym} 6140 -60 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 6820 -60 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7020 -240 0 0 {name=MOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7020 -60 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {opin.sym} 7400 -150 0 0 {name=p98 lab=DECISION}
C {sg13g2_pr/cap_cpara.sym} 7260 -60 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
