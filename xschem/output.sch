v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=IN}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=PGOOD}
C {opin.sym} -400 -280 0 1 {name=p5 lab=NBOR}
C {opin.sym} -400 -250 0 1 {name=p6 lab=BOR}
C {opin.sym} -400 -220 0 1 {name=p7 lab=KICK}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=VBP}
T {VBP is not used} -400 -130 0 0 0.2 0.2 {}
T {SCHMITT TRIGGER} 0 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -530 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=UPPER}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDD}
T {small, light load on IN} 90 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -380 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -380 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 -410 0 1 {name=l6 lab=UPPER}
C {lab_pin.sym} 20 -350 0 1 {name=l7 lab=TRIGGER}
C {lab_pin.sym} 20 -380 0 1 {name=l8 lab=VDD}
T {as M1} 90 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -260 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 20 -290 0 1 {name=l10 lab=TRIGGER}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=LOWER}
C {lab_pin.sym} 20 -260 0 1 {name=l12 lab=VSS}
T {small, light load on IN} 90 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -140 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -140 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 20 -170 0 1 {name=l14 lab=LOWER}
C {lab_pin.sym} 20 -110 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -140 0 1 {name=l16 lab=VSS}
T {as M3} 90 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -440 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -440 0 0 {name=l17 lab=TRIGGER}
C {lab_pin.sym} 320 -470 0 1 {name=l18 lab=UPPER}
C {lab_pin.sym} 320 -410 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 -440 0 1 {name=l20 lab=VDD}
T {long feedback, soft snap, sets the falling threshold} 390 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l21 lab=TRIGGER}
C {lab_pin.sym} 320 -230 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 320 -170 0 1 {name=l23 lab=LOWER}
C {lab_pin.sym} 320 -200 0 1 {name=l24 lab=VSS}
T {feedback, sets the rising threshold} 390 -210 0 0 0.2 0.2 {}
T {HOLD FROM PGOOD} 800 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -500 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -500 0 0 {name=l25 lab=PGOOD}
C {lab_pin.sym} 820 -530 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 820 -470 0 1 {name=l27 lab=HOLD}
C {lab_pin.sym} 820 -500 0 1 {name=l28 lab=VDD}
T {minimum inverter} 890 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -380 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -380 0 0 {name=l29 lab=PGOOD}
C {lab_pin.sym} 820 -410 0 1 {name=l30 lab=HOLD}
C {lab_pin.sym} 820 -350 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 -380 0 1 {name=l32 lab=VSS}
T {minimum inverter, with M7} 890 -390 0 0 0.2 0.2 {}
T {DECISION NOR} 800 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -240 0 0 {name=M9 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -240 0 0 {name=l33 lab=HOLD}
C {lab_pin.sym} 820 -270 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 820 -210 0 1 {name=l35 lab=SERIES}
C {lab_pin.sym} 820 -240 0 1 {name=l36 lab=VDD}
T {double width, two in series} 890 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -120 0 0 {name=M10 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=l37 lab=TRIGGER_DELAYED}
C {lab_pin.sym} 820 -150 0 1 {name=l38 lab=SERIES}
C {lab_pin.sym} 820 -90 0 1 {name=l39 lab=GOOD}
C {lab_pin.sym} 820 -120 0 1 {name=l40 lab=VDD}
T {as M9} 890 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l41 lab=TRIGGER_DELAYED}
C {lab_pin.sym} 820 -30 0 1 {name=l42 lab=GOOD}
C {lab_pin.sym} 820 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l44 lab=VSS}
T {minimum, pulls GOOD low} 890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l45 lab=HOLD}
C {lab_pin.sym} 1120 -30 0 1 {name=l46 lab=GOOD}
C {lab_pin.sym} 1120 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l48 lab=VSS}
T {minimum, pulls GOOD low from HOLD} 1190 -10 0 0 0.2 0.2 {}
T {Holds GOOD low during a supply ramp.
HOLD tracks VDD while PGOOD is low,
which keeps this device on even in subthreshold.} 1190 20 0 0 0.2 0.2 {}
T {NBOR DRIVER} 1600 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -500 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -500 0 0 {name=l49 lab=GOOD}
C {lab_pin.sym} 1620 -530 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1620 -470 0 1 {name=l51 lab=DRIVE}
C {lab_pin.sym} 1620 -500 0 1 {name=l52 lab=VDD}
T {predriver, 1:3 taper} 1690 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -380 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -380 0 0 {name=l53 lab=GOOD}
C {lab_pin.sym} 1620 -410 0 1 {name=l54 lab=DRIVE}
C {lab_pin.sym} 1620 -350 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1620 -380 0 1 {name=l56 lab=VSS}
T {predriver, with M13} 1690 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -260 0 0 {name=M15 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -260 0 0 {name=l57 lab=DRIVE}
C {lab_pin.sym} 1620 -290 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1620 -230 0 1 {name=l59 lab=NBOR}
C {lab_pin.sym} 1620 -260 0 1 {name=l60 lab=VDD}
T {wide for the 1 pF load} 1690 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -140 0 0 {name=M16 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -140 0 0 {name=l61 lab=DRIVE}
C {lab_pin.sym} 1620 -170 0 1 {name=l62 lab=NBOR}
C {lab_pin.sym} 1620 -110 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 -140 0 1 {name=l64 lab=VSS}
T {3u, edges near 2 ns} 1690 -150 0 0 0.2 0.2 {}
T {BOR} 1600 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 40 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 40 0 0 {name=l65 lab=GOOD}
C {lab_pin.sym} 1620 10 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1620 70 0 1 {name=l67 lab=BOR}
C {lab_pin.sym} 1620 40 0 1 {name=l68 lab=VDD}
T {minimum, drives the M_H gate} 1690 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 160 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 160 0 0 {name=l69 lab=GOOD}
C {lab_pin.sym} 1620 130 0 1 {name=l70 lab=BOR}
C {lab_pin.sym} 1620 190 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 160 0 1 {name=l72 lab=VSS}
T {minimum, with M17} 1690 150 0 0 0.2 0.2 {}
T {KICK} 2300 -580 0 0 0.2 0.2 {}
T {KICK and NBOR both take GOOD through two inverters
to keep the coupled tap step in time with the NBOR edge.} 2300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -500 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -500 0 0 {name=l73 lab=GOOD}
C {lab_pin.sym} 2320 -530 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 2320 -470 0 1 {name=l75 lab=KICK_DRIVE}
C {lab_pin.sym} 2320 -500 0 1 {name=l76 lab=VDD}
T {small first stage} 2390 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -380 0 0 {name=M20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -380 0 0 {name=l77 lab=GOOD}
C {lab_pin.sym} 2320 -410 0 1 {name=l78 lab=KICK_DRIVE}
C {lab_pin.sym} 2320 -350 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2320 -380 0 1 {name=l80 lab=VSS}
T {small first stage, with M19} 2390 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -260 0 0 {name=M21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -260 0 0 {name=l81 lab=KICK_DRIVE}
C {lab_pin.sym} 2320 -290 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 2320 -230 0 1 {name=l83 lab=KICK}
C {lab_pin.sym} 2320 -260 0 1 {name=l84 lab=VDD}
T {drives C_K, 35 fF} 2390 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -140 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -140 0 0 {name=l85 lab=KICK_DRIVE}
C {lab_pin.sym} 2320 -170 0 1 {name=l86 lab=KICK}
C {lab_pin.sym} 2320 -110 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2320 -140 0 1 {name=l88 lab=VSS}
T {drives C_K, with M21} 2390 -150 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 180 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 150 0 1 {name=l89 lab=IN}
C {lab_pin.sym} 0 210 0 1 {name=l90 lab=VSS}
T {comparator route} 20 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 180 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 150 0 1 {name=l91 lab=TRIGGER}
C {lab_pin.sym} 200 210 0 1 {name=l92 lab=VSS}
T {trigger node route} 220 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 180 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 150 0 1 {name=l93 lab=UPPER}
C {lab_pin.sym} 1000 210 0 1 {name=l94 lab=VSS}
T {stack node, not floating mid-flip} 1020 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 180 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 150 0 1 {name=l95 lab=LOWER}
C {lab_pin.sym} 1200 210 0 1 {name=l96 lab=VSS}
T {stack node, not floating mid-flip} 1220 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 180 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 150 0 1 {name=l97 lab=GOOD}
C {lab_pin.sym} 400 210 0 1 {name=l98 lab=VSS}
T {GOOD route} 420 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 180 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 150 0 1 {name=l99 lab=BOR}
C {lab_pin.sym} 600 210 0 1 {name=l100 lab=VSS}
T {route to the divider} 620 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 180 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 150 0 1 {name=l101 lab=KICK}
C {lab_pin.sym} 800 210 0 1 {name=l102 lab=VSS}
T {route to the divider} 820 170 0 0 0.2 0.2 {}
T {RISE DELAY} 0 320 0 0 0.2 0.2 {}
T {A good TRIGGER must hold for about 1.1 us before it reaches the NOR, so a short false good
at a burst onset never reaches NBOR, BOR or KICK. A bad TRIGGER clears TIMER at once.} 0 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=M23 l=90u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l103 lab=TRIGGER}
C {lab_pin.sym} 20 410 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 20 470 0 1 {name=l105 lab=TIMER}
C {lab_pin.sym} 20 440 0 1 {name=l106 lab=VDD}
T {long and narrow, sets the delay} 90 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 680 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 680 0 0 {name=l107 lab=TRIGGER}
C {lab_pin.sym} 20 650 0 1 {name=l108 lab=TIMER}
C {lab_pin.sym} 20 710 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 20 680 0 1 {name=l110 lab=VSS}
T {resets TIMER in a few ns} 90 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 620 0 0 {name=C8 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 590 0 1 {name=l111 lab=TIMER}
C {lab_pin.sym} 400 650 0 1 {name=l112 lab=VSS}
T {0.18 pF, sets the delay} 440 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 560 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 560 0 0 {name=l113 lab=TIMER}
C {lab_pin.sym} 820 530 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 820 590 0 1 {name=l115 lab=TRIGGER_DELAYED}
C {lab_pin.sym} 820 560 0 1 {name=l116 lab=VDD}
T {minimum inverter, sharp edge} 890 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 680 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 680 0 0 {name=l117 lab=TIMER}
C {lab_pin.sym} 820 650 0 1 {name=l118 lab=TRIGGER_DELAYED}
C {lab_pin.sym} 820 710 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 820 680 0 1 {name=l120 lab=VSS}
T {minimum inverter, with M25} 890 670 0 0 0.2 0.2 {}
