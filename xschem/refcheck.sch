v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -700 -420 860 -420 {}
N -700 260 1100 260 {}
C {iopin.sym} -700 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} -700 260 0 1 {name=p2 lab=VSS}
T {THRESHOLD} -660 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -600 -300 0 0 {name=R1 w=0.5e-6 l=900e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -600 -420 -600 -330 {}
N -600 -270 -600 -200 {}
N -600 -200 -600 30 {}
T {upper leg, 1 uA at 3.3 V} -590 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -600 60 0 0 {name=R2 w=0.5e-6 l=140e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -600 90 -600 260 {}
T {lower leg, 0.135 of VDD: 0.49 V at 3.6 V} -590 130 0 0 0.2 0.2 {}
T {INPUT PAIR} -420 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -340 0 0 {name=M1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {ipin.sym} -360 -340 0 0 {name=p3 lab=VBP}
N -360 -340 -320 -340 {}
C {lab_pin.sym} -280 -340 0 1 {name=l1 lab=VDD}
N -280 -370 -280 -420 {}
N -280 -310 -280 -260 {}
T {half unit, 0.5 uA tail} -190 -350 0 0 0.2 0.2 {}
N -380 -260 -180 -260 {}
N -380 -260 -380 -230 {}
N -180 -260 -180 -230 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -200 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -600 -200 -420 -200 {}
C {lab_pin.sym} -380 -200 0 1 {name=l2 lab=VDD}
T {8 um2, offset far inside the 50 mV margin} -560 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -200 0 1 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -200 0 0 {name=l3 lab=VDD}
N -140 -200 -80 -200 {}
C {ipin.sym} -80 -200 0 1 {name=p4 lab=VREF}
T {matched to M3} -130 -170 0 0 0.2 0.2 {}
T {Pair body at VDD, as in the comparator,
so every PMOS of the cell shares one well
on the supply.} -420 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 -20 0 1 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -380 -170 -380 -50 {}
N -380 10 -380 260 {}
C {lab_pin.sym} -380 -20 0 0 {name=l4 lab=VSS}
T {diode on the threshold side} -460 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -20 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -180 -170 -180 -50 {}
N -180 10 -180 260 {}
C {lab_pin.sym} -180 -20 0 1 {name=l5 lab=VSS}
T {long, low offset share} -160 30 0 0 0.2 0.2 {}
N -340 -20 -220 -20 {}
N -380 -100 -300 -100 {}
N -300 -100 -300 -20 {}
N -180 -110 0 -110 {}
N 0 -110 0 80 {}
N 0 80 60 80 {}
T {DELAYED PASS} 40 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -340 0 0 {name=M6 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -340 0 0 {name=l6 lab=VBP}
N 20 -340 60 -340 {}
C {lab_pin.sym} 100 -340 0 1 {name=l7 lab=VDD}
N 100 -370 100 -420 {}
N 100 -310 100 50 {}
T {quarter unit charges C1} 190 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 80 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 80 0 1 {name=l8 lab=VSS}
N 100 110 100 260 {}
T {clears C1 in a few ns} 190 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 -100 0 0 {name=C1 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
N 100 -160 220 -160 {}
N 220 -160 220 -130 {}
N 220 -70 220 260 {}
T {0.18 pF, 0.8 to 2.1 us} 250 -40 0 0 0.2 0.2 {}
T {The pass waits about 1 us, so that the preamplifier and the
comparator have turned a returning VREF into a bad rail first.
A fail goes through at once.} 40 -560 0 0 0.2 0.2 {}
T {GATE ON POR_GOOD} 400 -480 0 0 0.2 0.2 {}
N 220 -160 360 -160 {}
N 360 -340 360 -160 {}
N 360 -340 400 -340 {}
N 360 -170 400 -170 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -340 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -340 0 1 {name=l9 lab=VDD}
N 440 -370 440 -420 {}
N 440 -310 440 -260 {}
T {minimum NAND} 470 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -340 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -340 0 0 {name=l10 lab=POR_GOOD}
N 640 -340 680 -340 {}
C {lab_pin.sym} 720 -340 0 1 {name=l11 lab=VDD}
N 720 -370 720 -420 {}
N 720 -310 720 -260 {}
N 440 -260 720 -260 {}
N 440 -260 440 -200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -170 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -170 0 1 {name=l12 lab=VSS}
N 440 -140 440 -90 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -60 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -60 0 1 {name=l13 lab=VSS}
C {ipin.sym} 340 -60 0 0 {name=p5 lab=POR_GOOD}
N 340 -60 400 -60 {}
N 440 -30 440 260 {}
T {minimum NAND} 330 0 0 0 0.2 0.2 {}
N 720 -260 780 -260 {}
N 780 -340 780 -140 {}
N 780 -340 820 -340 {}
N 780 -140 820 -140 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -340 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -340 0 1 {name=l14 lab=VDD}
N 860 -370 860 -420 {}
T {minimum inverter} 890 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -140 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -140 0 1 {name=l15 lab=VSS}
N 860 -110 860 260 {}
T {minimum inverter} 890 -90 0 0 0.2 0.2 {}
N 860 -310 860 -170 {}
N 860 -240 960 -240 {}
C {opin.sym} 960 -240 0 0 {name=p6 lab=PGOOD}
T {VREF SINK} 1000 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -20 0 0 {name=M14 l=12u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {ipin.sym} 1000 -20 0 0 {name=p7 lab=VBN}
N 1000 -20 1060 -20 {}
C {lab_pin.sym} 1100 -120 0 1 {name=l16 lab=VREF}
N 1100 -120 1100 -50 {}
C {lab_pin.sym} 1100 -20 0 1 {name=l17 lab=VSS}
N 1100 10 1100 260 {}
T {third unit, 0.23 to 0.49 uA} 1190 -30 0 0 0.2 0.2 {}
T {A floating VREF falls below the check within about
a microsecond. The reference that drives VREF must have
an output resistance of at most 1 kOhm, so that it drops
by under 0.5 mV.} 1000 -440 0 0 0.2 0.2 {}
