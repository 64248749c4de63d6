v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MAIN PAIR} 120 -720 0 0 0.3 0.3 {}
T {6 uA tail, six units} 540 -590 0 0 0.15 0.15 {}
T {triode, near 40k, body on VDD} 260 -490 0 1 0.15 0.15 {}
T {100 um2, offset, body on VDD} 260 -380 0 1 0.15 0.15 {}
T {mirror output, 770 um2 for offset and loop gain} 220 -160 0 1 0.15 0.15 {}
T {diode on reference side} 660 -160 0 0 0.15 0.15 {}
T {gain near 10, linear window} 460 -290 0 0 0.15 0.15 {}
T {REPLICA P} 1220 -720 0 0 0.3 0.3 {}
T {copy of main tail} 1640 -590 0 0 0.15 0.15 {}
T {same GATE as MS1} 1340 -490 0 1 0.15 0.15 {}
T {sees the RF, as M1} 1340 -380 0 1 0.15 0.15 {}
T {low-passed tap} 1760 -380 0 0 0.15 0.15 {}
T {0.3 pF, with C_G sets 0.5 MHz} 1300 -150 0 1 0.15 0.15 {}
T {REPLICA N} 2320 -720 0 0 0.3 0.3 {}
T {same GATE as MS2} 2440 -490 0 1 0.15 0.15 {}
T {VBS GENERATOR} 3420 -720 0 0 0.3 0.3 {}
T {2 uA, two units} 4000 -590 0 0 0.15 0.15 {}
T {input device at 1 uA, copies the tail level} 4160 -420 0 0 0.15 0.15 {}
T {diode, puts GATE near 0.6 V} 3840 -420 0 0 0.15 0.15 {}
T {1 uA sink} 3840 -140 0 0 0.15 0.15 {}
T {holds VBS against RF on MS2 gates} 3920 -150 0 0 0.15 0.15 {}
N 440 -640 440 -600 {lab=VDD}
N 440 -540 440 -510 {lab=TM}
N 320 -510 440 -510 {lab=TM}
N 440 -510 560 -510 {lab=TM}
N 320 -510 320 -480 {lab=TM}
N 560 -510 560 -480 {lab=TM}
N 320 -420 320 -395 {lab=S1}
N 320 -395 320 -370 {lab=S1}
N 560 -420 560 -395 {lab=S2}
N 560 -395 560 -370 {lab=S2}
N 320 -310 320 -270 {lab=OUTP}
N 320 -270 320 -240 {lab=OUTP}
N 320 -240 320 -150 {lab=OUTP}
N 560 -310 560 -240 {lab=OUTN}
N 560 -240 560 -200 {lab=OUTN}
N 560 -200 560 -170 {lab=OUTN}
N 560 -170 560 -150 {lab=OUTN}
N 360 -120 480 -120 {lab=OUTN}
N 480 -120 520 -120 {lab=OUTN}
N 480 -170 480 -120 {lab=OUTN}
N 480 -170 560 -170 {lab=OUTN}
N 320 -90 320 -40 {lab=VSS}
N 560 -90 560 -40 {lab=VSS}
N 340 -570 400 -570 {lab=VBP}
N 200 -450 280 -450 {lab=GATEP}
N 600 -450 680 -450 {lab=GATEN}
N 200 -340 280 -340 {lab=INP}
N 600 -340 680 -340 {lab=INN}
N 320 -270 440 -270 {lab=OUTP}
N 440 -210 440 -200 {lab=OUTN}
N 440 -200 560 -200 {lab=OUTN}
N 200 -240 320 -240 {lab=OUTP}
N 560 -240 680 -240 {lab=OUTN}
N 160 -640 440 -640 {lab=VDD}
N 160 -40 320 -40 {lab=VSS}
N 320 -40 560 -40 {lab=VSS}
N 1540 -640 1540 -600 {lab=VDD}
N 1540 -540 1540 -510 {lab=TP}
N 1420 -510 1540 -510 {lab=TP}
N 1540 -510 1660 -510 {lab=TP}
N 1420 -510 1420 -480 {lab=TP}
N 1660 -510 1660 -480 {lab=TP}
N 1420 -420 1420 -395 {lab=S1P}
N 1420 -395 1420 -370 {lab=S1P}
N 1660 -420 1660 -395 {lab=S2P}
N 1660 -395 1660 -370 {lab=S2P}
N 1420 -310 1420 -260 {lab=CTRLP}
N 1420 -260 1420 -150 {lab=CTRLP}
N 1660 -310 1660 -210 {lab=DP}
N 1660 -210 1660 -170 {lab=DP}
N 1660 -170 1660 -150 {lab=DP}
N 1460 -120 1580 -120 {lab=DP}
N 1580 -120 1620 -120 {lab=DP}
N 1580 -170 1580 -120 {lab=DP}
N 1580 -170 1660 -170 {lab=DP}
N 1420 -90 1420 -40 {lab=VSS}
N 1660 -90 1660 -40 {lab=VSS}
N 1320 -260 1420 -260 {lab=CTRLP}
N 1320 -260 1320 -230 {lab=CTRLP}
N 1240 -260 1320 -260 {lab=CTRLP}
N 1320 -170 1320 -40 {lab=VSS}
N 1260 -640 1540 -640 {lab=VDD}
N 1260 -40 1320 -40 {lab=VSS}
N 1320 -40 1420 -40 {lab=VSS}
N 1420 -40 1660 -40 {lab=VSS}
N 1700 -340 1780 -340 {lab=INP_LP}
N 2640 -640 2640 -600 {lab=VDD}
N 2640 -540 2640 -510 {lab=TN}
N 2520 -510 2640 -510 {lab=TN}
N 2640 -510 2760 -510 {lab=TN}
N 2520 -510 2520 -480 {lab=TN}
N 2760 -510 2760 -480 {lab=TN}
N 2520 -420 2520 -395 {lab=S1N}
N 2520 -395 2520 -370 {lab=S1N}
N 2760 -420 2760 -395 {lab=S2N}
N 2760 -395 2760 -370 {lab=S2N}
N 2520 -310 2520 -260 {lab=CTRLN}
N 2520 -260 2520 -150 {lab=CTRLN}
N 2760 -310 2760 -210 {lab=DN}
N 2760 -210 2760 -170 {lab=DN}
N 2760 -170 2760 -150 {lab=DN}
N 2560 -120 2680 -120 {lab=DN}
N 2680 -120 2720 -120 {lab=DN}
N 2680 -170 2680 -120 {lab=DN}
N 2680 -170 2760 -170 {lab=DN}
N 2520 -90 2520 -40 {lab=VSS}
N 2760 -90 2760 -40 {lab=VSS}
N 2420 -260 2520 -260 {lab=CTRLN}
N 2420 -260 2420 -230 {lab=CTRLN}
N 2340 -260 2420 -260 {lab=CTRLN}
N 2420 -170 2420 -40 {lab=VSS}
N 2360 -640 2640 -640 {lab=VDD}
N 2360 -40 2420 -40 {lab=VSS}
N 2420 -40 2520 -40 {lab=VSS}
N 2520 -40 2760 -40 {lab=VSS}
N 2800 -340 2880 -340 {lab=INN_LP}
N 3900 -640 3900 -600 {lab=VDD}
N 3500 -640 3500 -600 {lab=VDD}
N 3900 -540 3900 -480 {lab=X}
N 3740 -480 3900 -480 {lab=X}
N 3900 -480 4060 -480 {lab=X}
N 3740 -480 3740 -430 {lab=X}
N 4060 -480 4060 -430 {lab=X}
N 4060 -370 4060 -40 {lab=VSS}
N 3740 -370 3740 -260 {lab=VBS}
N 3740 -260 3740 -150 {lab=VBS}
N 3700 -400 3700 -260 {lab=VBS}
N 3700 -260 3740 -260 {lab=VBS}
N 3740 -260 3900 -260 {lab=VBS}
N 3900 -260 3900 -230 {lab=VBS}
N 3900 -260 3980 -260 {lab=VBS}
N 3900 -170 3900 -40 {lab=VSS}
N 3500 -540 3500 -300 {lab=NB}
N 3500 -300 3500 -170 {lab=NB}
N 3500 -170 3500 -150 {lab=NB}
N 3540 -120 3560 -120 {lab=NB}
N 3560 -120 3700 -120 {lab=NB}
N 3560 -170 3560 -120 {lab=NB}
N 3500 -170 3560 -170 {lab=NB}
N 3500 -90 3500 -40 {lab=VSS}
N 3740 -90 3740 -40 {lab=VSS}
N 3420 -640 3500 -640 {lab=VDD}
N 3500 -640 3900 -640 {lab=VDD}
N 3420 -40 3500 -40 {lab=VSS}
N 3500 -40 3740 -40 {lab=VSS}
N 3740 -40 3900 -40 {lab=VSS}
N 3900 -40 4060 -40 {lab=VSS}
C {iopin.sym} 160 -640 0 1 {name=p1 lab=VDD}
C {iopin.sym} 160 -40 0 1 {name=p2 lab=VSS}
C {ipin.sym} 200 -340 0 0 {name=p3 lab=INP}
C {ipin.sym} 680 -340 0 1 {name=p4 lab=INN}
C {ipin.sym} 1780 -340 0 1 {name=p5 lab=INP_LP}
C {ipin.sym} 2880 -340 0 1 {name=p6 lab=INN_LP}
C {opin.sym} 200 -240 0 1 {name=p7 lab=OUTP}
C {opin.sym} 680 -240 0 0 {name=p8 lab=OUTN}
C {opin.sym} 1240 -260 0 1 {name=p9 lab=CTRLP}
C {ipin.sym} 200 -450 0 0 {name=p10 lab=GATEP}
C {opin.sym} 2340 -260 0 1 {name=p11 lab=CTRLN}
C {ipin.sym} 680 -450 0 1 {name=p12 lab=GATEN}
C {opin.sym} 3980 -260 0 0 {name=p13 lab=VBS}
C {ipin.sym} 340 -570 0 0 {name=p14 lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -570 0 0 {name=MT l=4u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -450 0 0 {name=MS1 l=6u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -450 0 1 {name=MS2 l=6u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -340 0 0 {name=M1 l=5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -340 0 1 {name=M2 l=5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -120 0 1 {name=MN1 l=16u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -120 0 0 {name=MN2 l=16u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 440 -240 0 0 {name=RO w=0.5e-6 l=560e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -570 0 0 {name=MTP l=4u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -450 0 0 {name=MS1P l=6u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -450 0 1 {name=MS2P l=6u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -340 0 0 {name=M1P l=5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -340 0 1 {name=M2P l=5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -120 0 1 {name=MN1P l=16u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -120 0 0 {name=MN2P l=16u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1320 -200 0 0 {name=CCP model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -570 0 0 {name=MTN l=4u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -450 0 0 {name=MS1N l=6u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 -450 0 1 {name=MS2N l=6u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -340 0 0 {name=M1N l=5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 -340 0 1 {name=M2N l=5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 -120 0 1 {name=MN1N l=16u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 -120 0 0 {name=MN2N l=16u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2420 -200 0 0 {name=CCN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3880 -570 0 0 {name=MX l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 -400 0 0 {name=MR l=5u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3720 -400 0 0 {name=MD l=3u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 -570 0 0 {name=MY l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 -120 0 1 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3720 -120 0 0 {name=MNS l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3900 -200 0 0 {name=CBS model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 -570 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 320 -450 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 560 -450 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 320 -340 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 560 -340 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 320 -120 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 560 -120 0 1 {name=l7 lab=VSS}
C {lab_wire.sym} 440 -510 0 0 {name=l8 lab=TM}
C {lab_wire.sym} 320 -395 0 0 {name=l9 lab=S1}
C {lab_wire.sym} 560 -395 0 1 {name=l10 lab=S2}
C {lab_pin.sym} 1540 -570 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1420 -450 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 1660 -450 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1420 -340 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1660 -340 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1420 -120 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1660 -120 0 1 {name=l17 lab=VSS}
C {lab_wire.sym} 1540 -510 0 0 {name=l18 lab=TP}
C {lab_wire.sym} 1420 -395 0 0 {name=l19 lab=S1P}
C {lab_wire.sym} 1660 -395 0 1 {name=l20 lab=S2P}
C {lab_pin.sym} 1500 -570 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 1380 -450 0 0 {name=l22 lab=GATEP}
C {lab_pin.sym} 1700 -450 0 1 {name=l23 lab=VBS}
C {lab_pin.sym} 1380 -340 0 0 {name=l24 lab=INP}
C {lab_pin.sym} 1260 -640 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1260 -40 0 0 {name=l26 lab=VSS}
C {lab_wire.sym} 1660 -210 0 1 {name=l27 lab=DP}
C {lab_pin.sym} 2640 -570 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 2520 -450 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2760 -450 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 2520 -340 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2760 -340 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 2520 -120 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 2760 -120 0 1 {name=l34 lab=VSS}
C {lab_wire.sym} 2640 -510 0 0 {name=l35 lab=TN}
C {lab_wire.sym} 2520 -395 0 0 {name=l36 lab=S1N}
C {lab_wire.sym} 2760 -395 0 1 {name=l37 lab=S2N}
C {lab_pin.sym} 2600 -570 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 2480 -450 0 0 {name=l39 lab=GATEN}
C {lab_pin.sym} 2800 -450 0 1 {name=l40 lab=VBS}
C {lab_pin.sym} 2480 -340 0 0 {name=l41 lab=INN}
C {lab_pin.sym} 2360 -640 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 2360 -40 0 0 {name=l43 lab=VSS}
C {lab_wire.sym} 2760 -210 0 1 {name=l44 lab=DN}
C {lab_pin.sym} 3900 -570 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 4060 -400 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 3740 -400 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 3500 -570 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 3500 -120 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 3740 -120 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 3860 -570 0 0 {name=l51 lab=VBP}
C {lab_pin.sym} 3460 -570 0 0 {name=l52 lab=VBP}
C {lab_pin.sym} 4020 -400 0 0 {name=l53 lab=INN}
C {lab_wire.sym} 3900 -480 0 0 {name=l54 lab=X}
C {lab_wire.sym} 3500 -300 0 0 {name=l55 lab=NB}
C {lab_pin.sym} 3420 -640 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 3420 -40 0 0 {name=l57 lab=VSS}
