v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MAIN PAIR} 100 -520 0 0 0.3 0.3 {}
T {REPLICA P} 1100 -520 0 0 0.3 0.3 {}
T {REPLICA N} 2100 -520 0 0 0.3 0.3 {}
T {VBS GENERATOR} 3100 -520 0 0 0.3 0.3 {}
T {6 uA tail, six units} 360 -420 0 0 0.15 0.15 {}
T {triode, near 40k, body on VDD} 60 -340 0 0 0.15 0.15 {}
T {100 um2, offset, body on VDD} 60 -240 0 0 0.15 0.15 {}
T {mirror output, 770 um2 for offset and loop gain} 60 -120 0 0 0.15 0.15 {}
T {diode on reference side} 460 -100 0 0 0.15 0.15 {}
T {gain near 10, linear window} 620 -170 0 0 0.15 0.15 {}
T {wire loads} 700 -350 0 0 0.15 0.15 {}
T {copy of main tail} 1360 -420 0 0 0.15 0.15 {}
T {same GATE as MS1} 1060 -340 0 0 0.15 0.15 {}
T {sees the RF, as M1} 1060 -240 0 0 0.15 0.15 {}
T {low-passed tap} 1460 -220 0 0 0.15 0.15 {}
T {0.3 pF, with C_G sets 0.5 MHz} 1620 -170 0 0 0.15 0.15 {}
T {wire loads as main} 1700 -350 0 0 0.15 0.15 {}
T {same GATE as MS2} 2060 -340 0 0 0.15 0.15 {}
T {2 uA, two units} 3260 -420 0 0 0.15 0.15 {}
T {input device at 1 uA, copies the tail level} 3060 -290 0 0 0.15 0.15 {}
T {diode, puts GATE near 0.6 V} 3460 -270 0 0 0.15 0.15 {}
T {1 uA sink} 3260 -120 0 0 0.15 0.15 {}
T {holds VBS against RF on MS2 gates} 3820 -170 0 0 0.15 0.15 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=INP_LP}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=INN_LP}
C {opin.sym} -400 -420 0 0 {name=p7 lab=OUTP}
C {opin.sym} -400 -390 0 0 {name=p8 lab=OUTN}
C {opin.sym} -400 -360 0 0 {name=p9 lab=CTRLP}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=GATEP}
C {opin.sym} -400 -300 0 0 {name=p11 lab=CTRLN}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=GATEN}
C {opin.sym} -400 -240 0 0 {name=p13 lab=VBS}
C {ipin.sym} -400 -210 0 0 {name=p14 lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MT l=4u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 320 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 320 -370 0 1 {name=l3 lab=TM}
C {lab_pin.sym} 320 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MS1 l=6u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l5 lab=GATEP}
C {lab_pin.sym} 220 -330 0 1 {name=l6 lab=TM}
C {lab_pin.sym} 220 -270 0 1 {name=l7 lab=S1}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MS2 l=6u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l9 lab=GATEN}
C {lab_pin.sym} 420 -330 0 1 {name=l10 lab=TM}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=S2}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M1 l=5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 220 -230 0 1 {name=l14 lab=S1}
C {lab_pin.sym} 220 -170 0 1 {name=l15 lab=OUTP}
C {lab_pin.sym} 220 -200 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M2 l=5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 420 -230 0 1 {name=l18 lab=S2}
C {lab_pin.sym} 420 -170 0 1 {name=l19 lab=OUTN}
C {lab_pin.sym} 420 -200 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -80 0 0 {name=MN1 l=16u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -80 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} 220 -110 0 1 {name=l22 lab=OUTP}
C {lab_pin.sym} 220 -50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 -80 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -80 0 0 {name=MN2 l=16u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -80 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 420 -110 0 1 {name=l26 lab=OUTN}
C {lab_pin.sym} 420 -50 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 -80 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/rhigh.sym} 600 -150 0 0 {name=RO w=0.5e-6 l=560e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -180 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 600 -120 0 0 {name=l30 lab=OUTN}
C {lab_pin.sym} 700 -330 0 0 {name=l31 lab=TM}
C {lab_pin.sym} 700 -270 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 760 -330 0 0 {name=l33 lab=S1}
C {lab_pin.sym} 760 -270 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 820 -330 0 0 {name=l35 lab=S2}
C {lab_pin.sym} 820 -270 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 700 -130 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 700 -70 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 760 -130 0 0 {name=l39 lab=OUTN}
C {lab_pin.sym} 760 -70 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=MTP l=4u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -400 0 0 {name=l41 lab=VBP}
C {lab_pin.sym} 1320 -430 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1320 -370 0 1 {name=l43 lab=TP}
C {lab_pin.sym} 1320 -400 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MS1P l=6u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l45 lab=GATEP}
C {lab_pin.sym} 1220 -330 0 1 {name=l46 lab=TP}
C {lab_pin.sym} 1220 -270 0 1 {name=l47 lab=S1P}
C {lab_pin.sym} 1220 -300 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MS2P l=6u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l49 lab=VBS}
C {lab_pin.sym} 1420 -330 0 1 {name=l50 lab=TP}
C {lab_pin.sym} 1420 -270 0 1 {name=l51 lab=S2P}
C {lab_pin.sym} 1420 -300 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=M1P l=5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l53 lab=INP}
C {lab_pin.sym} 1220 -230 0 1 {name=l54 lab=S1P}
C {lab_pin.sym} 1220 -170 0 1 {name=l55 lab=CTRLP}
C {lab_pin.sym} 1220 -200 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=M2P l=5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 0 {name=l57 lab=INP_LP}
C {lab_pin.sym} 1420 -230 0 1 {name=l58 lab=S2P}
C {lab_pin.sym} 1420 -170 0 1 {name=l59 lab=DP}
C {lab_pin.sym} 1420 -200 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -80 0 0 {name=MN1P l=16u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -80 0 0 {name=l61 lab=DP}
C {lab_pin.sym} 1220 -110 0 1 {name=l62 lab=CTRLP}
C {lab_pin.sym} 1220 -50 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 -80 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -80 0 0 {name=MN2P l=16u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -80 0 0 {name=l65 lab=DP}
C {lab_pin.sym} 1420 -110 0 1 {name=l66 lab=DP}
C {lab_pin.sym} 1420 -50 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1420 -80 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 -150 0 0 {name=CCP model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -180 0 0 {name=l69 lab=CTRLP}
C {lab_pin.sym} 1600 -120 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1700 -330 0 0 {name=l71 lab=TP}
C {lab_pin.sym} 1700 -270 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1760 -330 0 0 {name=l73 lab=S1P}
C {lab_pin.sym} 1760 -270 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1820 -330 0 0 {name=l75 lab=S2P}
C {lab_pin.sym} 1820 -270 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -400 0 0 {name=MTN l=4u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -400 0 0 {name=l81 lab=VBP}
C {lab_pin.sym} 2320 -430 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 2320 -370 0 1 {name=l83 lab=TN}
C {lab_pin.sym} 2320 -400 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -300 0 0 {name=MS1N l=6u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -300 0 0 {name=l85 lab=GATEN}
C {lab_pin.sym} 2220 -330 0 1 {name=l86 lab=TN}
C {lab_pin.sym} 2220 -270 0 1 {name=l87 lab=S1N}
C {lab_pin.sym} 2220 -300 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -300 0 0 {name=MS2N l=6u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -300 0 0 {name=l89 lab=VBS}
C {lab_pin.sym} 2420 -330 0 1 {name=l90 lab=TN}
C {lab_pin.sym} 2420 -270 0 1 {name=l91 lab=S2N}
C {lab_pin.sym} 2420 -300 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -200 0 0 {name=M1N l=5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -200 0 0 {name=l93 lab=INN}
C {lab_pin.sym} 2220 -230 0 1 {name=l94 lab=S1N}
C {lab_pin.sym} 2220 -170 0 1 {name=l95 lab=CTRLN}
C {lab_pin.sym} 2220 -200 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=M2N l=5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -200 0 0 {name=l97 lab=INN_LP}
C {lab_pin.sym} 2420 -230 0 1 {name=l98 lab=S2N}
C {lab_pin.sym} 2420 -170 0 1 {name=l99 lab=DN}
C {lab_pin.sym} 2420 -200 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -80 0 0 {name=MN1N l=16u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -80 0 0 {name=l101 lab=DN}
C {lab_pin.sym} 2220 -110 0 1 {name=l102 lab=CTRLN}
C {lab_pin.sym} 2220 -50 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2220 -80 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -80 0 0 {name=MN2N l=16u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -80 0 0 {name=l105 lab=DN}
C {lab_pin.sym} 2420 -110 0 1 {name=l106 lab=DN}
C {lab_pin.sym} 2420 -50 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2420 -80 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2600 -150 0 0 {name=CCN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -180 0 0 {name=l109 lab=CTRLN}
C {lab_pin.sym} 2600 -120 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 2700 -330 0 0 {name=l111 lab=TN}
C {lab_pin.sym} 2700 -270 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 2760 -330 0 0 {name=l113 lab=S1N}
C {lab_pin.sym} 2760 -270 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 2820 -330 0 0 {name=l115 lab=S2N}
C {lab_pin.sym} 2820 -270 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -400 0 0 {name=MX l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -400 0 0 {name=l121 lab=VBP}
C {lab_pin.sym} 3220 -430 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 3220 -370 0 1 {name=l123 lab=X}
C {lab_pin.sym} 3220 -400 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -250 0 0 {name=MR l=5u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -250 0 0 {name=l125 lab=INN}
C {lab_pin.sym} 3220 -280 0 1 {name=l126 lab=X}
C {lab_pin.sym} 3220 -220 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 3220 -250 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -250 0 0 {name=MD l=3u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -250 0 0 {name=l129 lab=VBS}
C {lab_pin.sym} 3420 -280 0 1 {name=l130 lab=X}
C {lab_pin.sym} 3420 -220 0 1 {name=l131 lab=VBS}
C {lab_pin.sym} 3420 -250 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -400 0 0 {name=MY l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -400 0 0 {name=l133 lab=VBP}
C {lab_pin.sym} 3620 -430 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 3620 -370 0 1 {name=l135 lab=NB}
C {lab_pin.sym} 3620 -400 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -100 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 -100 0 0 {name=l137 lab=NB}
C {lab_pin.sym} 3620 -130 0 1 {name=l138 lab=NB}
C {lab_pin.sym} 3620 -70 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 3620 -100 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -100 0 0 {name=MNS l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -100 0 0 {name=l141 lab=NB}
C {lab_pin.sym} 3420 -130 0 1 {name=l142 lab=VBS}
C {lab_pin.sym} 3420 -70 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 3420 -100 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3800 -150 0 0 {name=CBS model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 -180 0 0 {name=l145 lab=VBS}
C {lab_pin.sym} 3800 -120 0 0 {name=l146 lab=VSS}
