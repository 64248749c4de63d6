v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SCHMITT TRIGGER} 120 -740 0 0 0.2 0.2 {}
T {comparator route} 35 -270 0 0 0.2 0.2 {}
T {stack node, not floating mid-flip} 455 -400 0 0 0.2 0.2 {}
T {stack node, not floating mid-flip} 455 -160 0 0 0.2 0.2 {}
T {small, light load on IN} 260 -590 0 1 0.2 0.2 {}
T {as M1} 260 -470 0 1 0.2 0.2 {}
T {small, light load on IN} 260 -350 0 1 0.2 0.2 {}
T {as M3} 260 -230 0 1 0.2 0.2 {}
T {long feedback, soft snap, sets the falling threshold} 680 -500 0 0 0.2 0.2 {}
T {feedback, sets the rising threshold} 680 -300 0 0 0.2 0.2 {}
T {RISE DELAY} 900 -740 0 0 0.2 0.2 {}
T {A good TRIGGER must hold for about 0.7 us before it reaches the NOR, so a short false good
at a burst onset never reaches NBOR, BOR or KICK. A bad TRIGGER clears TIMER at once.} 900 -710 0 0 0.2 0.2 {}
T {trigger node route} 815 -270 0 0 0.2 0.2 {}
T {long and narrow, sets the delay,
105u drawn as 7 x 15u in series (M23A to M23G)} 1200 -490 0 0 0.2 0.2 {}
T {Gate held on VSS, so no TRIGGER edge is coupled into TIMER.
M24 overrides its 0.3 uA while TRIGGER is bad.} 1200 -560 0 0 0.2 0.2 {}
T {resets TIMER in a few ns} 1200 -290 0 0 0.2 0.2 {}
T {0.12 pF, 0.7 us, 1.1 us at the slowest crossing} 1355 -250 0 0 0.2 0.2 {}
T {minimum inverter, sharp edge} 1660 -490 0 0 0.2 0.2 {}
T {minimum inverter, with M25} 1660 -290 0 0 0.2 0.2 {}
T {DECISION NOR} 1900 -740 0 0 0.2 0.2 {}
T {double width, two in series} 2160 -590 0 0 0.2 0.2 {}
T {as M9} 2160 -490 0 0 0.2 0.2 {}
T {minimum, pulls GOOD low} 2000 -240 0 1 0.2 0.2 {}
T {minimum, pulls GOOD low from HOLD} 2310 -290 0 0 0.2 0.2 {}
T {Holds GOOD low during a supply ramp.
HOLD tracks VDD while PGOOD is low,
which keeps this device on even in subthreshold.} 2310 -250 0 0 0.2 0.2 {}
T {NBOR DRIVER} 2700 -740 0 0 0.2 0.2 {}
T {GOOD route} 2715 -270 0 0 0.2 0.2 {}
T {predriver, 1:3 taper} 2960 -490 0 0 0.2 0.2 {}
T {predriver, with M13} 2960 -290 0 0 0.2 0.2 {}
T {wide for the 1 pF load} 3360 -490 0 0 0.2 0.2 {}
T {3u, edges near 2 ns} 3360 -290 0 0 0.2 0.2 {}
T {HOLD FROM PGOOD} 120 100 0 0 0.2 0.2 {}
T {minimum inverter} 420 350 0 0 0.2 0.2 {}
T {minimum inverter, with M7} 420 550 0 0 0.2 0.2 {}
T {BOR} 900 100 0 0 0.2 0.2 {}
T {minimum, drives the M_H gate} 1200 350 0 0 0.2 0.2 {}
T {minimum, with M17} 1200 550 0 0 0.2 0.2 {}
T {route to the divider} 1415 570 0 0 0.2 0.2 {}
T {KICK} 1700 100 0 0 0.2 0.2 {}
T {KICK and NBOR both take GOOD through two inverters
to keep the coupled tap step in time with the NBOR edge.} 1700 130 0 0 0.2 0.2 {}
T {small first stage} 1960 350 0 0 0.2 0.2 {}
T {small first stage, with M19} 1960 550 0 0 0.2 0.2 {}
T {drives C_K, 35 fF} 2360 350 0 0 0.2 0.2 {}
T {drives C_K, with M21} 2360 550 0 0 0.2 0.2 {}
T {route to the divider} 2575 570 0 0 0.2 0.2 {}
T {FAST POWER-DOWN} 2900 100 0 0 0.2 0.2 {}
T {HELD keeps the supply of the moment through a fast fall. Once VDD is about
a threshold under HELD, FALL rises and clears TIMER, so NBOR goes low
before the logic runs out of supply. A slow fall is followed by HELD.} 2900 130 0 0 0.2 0.2 {}
T {charges HELD on the ramp} 3040 300 0 0 0.2 0.2 {}
T {weak, gate on VSS, HELD follows
slow moves with 2.5 to 3.4 us,
150u drawn as 10 x 15u in series (M28A to M28J)} 3240 300 0 0 0.2 0.2 {}
T {0.6 pF, holds HELD through the fall} 3420 620 0 0 0.2 0.2 {}
T {small, FALL rises once VDD is 0.9 to 1.1 V
under its value before a 1 us fall} 3640 300 0 0 0.2 0.2 {}
T {eighth unit} 3840 300 0 0 0.2 0.2 {}
T {mirror for the sink} 3840 620 0 0 0.2 0.2 {}
T {eighth unit, FALL low at rest} 3580 620 0 1 0.2 0.2 {}
T {clears TIMER in a few ns} 4040 620 0 0 0.2 0.2 {}
T {The wells of M27, M28 and M29 sit on HELD. With them on VDD, M29's forward body bias
fires FALL at VDD 2.97 V on a 1 us fall from 3.6 V at ff_hot, inside the supply range.} 2900 220 0 0 0.2 0.2 {}
N 320 -640 320 -590 {lab=VDD}
N 320 -530 320 -500 {lab=UPPER}
N 320 -500 320 -470 {lab=UPPER}
N 320 -410 320 -380 {lab=TRIGGER}
N 320 -380 320 -350 {lab=TRIGGER}
N 320 -290 320 -260 {lab=LOWER}
N 320 -260 320 -230 {lab=LOWER}
N 320 -170 320 -100 {lab=VSS}
N 280 -560 280 -440 {lab=IN}
N 280 -440 280 -380 {lab=IN}
N 280 -380 280 -320 {lab=IN}
N 280 -320 280 -200 {lab=IN}
N -80 -380 20 -380 {lab=IN}
N 20 -380 280 -380 {lab=IN}
N 20 -380 20 -350 {lab=IN}
N 20 -290 20 -100 {lab=VSS}
N 320 -500 380 -500 {lab=UPPER}
N 380 -500 440 -500 {lab=UPPER}
N 440 -500 580 -500 {lab=UPPER}
N 320 -260 380 -260 {lab=LOWER}
N 380 -260 440 -260 {lab=LOWER}
N 440 -260 580 -260 {lab=LOWER}
N 540 -470 540 -380 {lab=TRIGGER}
N 540 -380 540 -290 {lab=TRIGGER}
N 320 -380 540 -380 {lab=TRIGGER}
N 440 -500 440 -470 {lab=UPPER}
N 440 -260 440 -230 {lab=LOWER}
N 440 -170 440 -100 {lab=VSS}
N 540 -380 700 -380 {lab=TRIGGER}
N 700 -380 800 -380 {lab=TRIGGER}
N 800 -380 1060 -380 {lab=TRIGGER}
N 800 -380 800 -350 {lab=TRIGGER}
N 800 -290 800 -100 {lab=VSS}
N 1100 -450 1100 -380 {lab=TIMER}
N 1100 -380 1100 -310 {lab=TIMER}
N 1100 -250 1100 -100 {lab=VSS}
N 1060 -380 1060 -280 {lab=TRIGGER}
N 1100 -380 1220 -380 {lab=TIMER}
N 1220 -380 1340 -380 {lab=TIMER}
N 1340 -380 1520 -380 {lab=TIMER}
N 1340 -380 1340 -350 {lab=TIMER}
N 1340 -290 1340 -100 {lab=VSS}
N 1560 -640 1560 -510 {lab=VDD}
N 1560 -450 1560 -380 {lab=TRIGGER_DELAYED}
N 1560 -380 1560 -310 {lab=TRIGGER_DELAYED}
N 1560 -250 1560 -100 {lab=VSS}
N 1520 -480 1520 -380 {lab=TIMER}
N 1520 -380 1520 -280 {lab=TIMER}
N 2060 -640 2060 -590 {lab=VDD}
N 2060 -530 2060 -510 {lab=SERIES}
N 2060 -510 2060 -490 {lab=SERIES}
N 2060 -430 2060 -350 {lab=GOOD}
N 2060 -350 2060 -310 {lab=GOOD}
N 2020 -460 2020 -380 {lab=TRIGGER_DELAYED}
N 2020 -380 2020 -280 {lab=TRIGGER_DELAYED}
N 1560 -380 1760 -380 {lab=TRIGGER_DELAYED}
N 1760 -380 2020 -380 {lab=TRIGGER_DELAYED}
N 2060 -350 2220 -350 {lab=GOOD}
N 2220 -350 2220 -310 {lab=GOOD}
N 2060 -250 2060 -100 {lab=VSS}
N 2220 -250 2220 -100 {lab=VSS}
N 2220 -350 2460 -350 {lab=GOOD}
N 2460 -380 2460 -350 {lab=GOOD}
N 2460 -380 2620 -380 {lab=GOOD}
N 2620 -380 2700 -380 {lab=GOOD}
N 2700 -380 2820 -380 {lab=GOOD}
N 2700 -380 2700 -350 {lab=GOOD}
N 2700 -290 2700 -100 {lab=VSS}
N 2860 -640 2860 -510 {lab=VDD}
N 2860 -450 2860 -380 {lab=DRIVE}
N 2860 -380 2860 -310 {lab=DRIVE}
N 2860 -250 2860 -100 {lab=VSS}
N 2820 -480 2820 -380 {lab=GOOD}
N 2820 -380 2820 -280 {lab=GOOD}
N 2860 -380 3060 -380 {lab=DRIVE}
N 3060 -380 3220 -380 {lab=DRIVE}
N 3260 -640 3260 -510 {lab=VDD}
N 3260 -450 3260 -380 {lab=NBOR}
N 3260 -380 3260 -310 {lab=NBOR}
N 3260 -250 3260 -100 {lab=VSS}
N 3220 -480 3220 -380 {lab=DRIVE}
N 3220 -380 3220 -280 {lab=DRIVE}
N 3260 -380 3600 -380 {lab=NBOR}
N -140 -640 320 -640 {lab=VDD}
N 320 -640 1100 -640 {lab=VDD}
N 1100 -640 1560 -640 {lab=VDD}
N 1560 -640 2060 -640 {lab=VDD}
N 2060 -640 2860 -640 {lab=VDD}
N 2860 -640 3260 -640 {lab=VDD}
N -140 -100 20 -100 {lab=VSS}
N 20 -100 320 -100 {lab=VSS}
N 320 -100 440 -100 {lab=VSS}
N 440 -100 800 -100 {lab=VSS}
N 800 -100 1100 -100 {lab=VSS}
N 1100 -100 1340 -100 {lab=VSS}
N 1340 -100 1560 -100 {lab=VSS}
N 1560 -100 2060 -100 {lab=VSS}
N 2060 -100 2220 -100 {lab=VSS}
N 2220 -100 2700 -100 {lab=VSS}
N 2700 -100 2860 -100 {lab=VSS}
N 2860 -100 3260 -100 {lab=VSS}
N 320 200 320 330 {lab=VDD}
N 320 390 320 460 {lab=HOLD}
N 320 460 320 530 {lab=HOLD}
N 320 590 320 740 {lab=VSS}
N 280 360 280 460 {lab=PGOOD}
N 280 460 280 560 {lab=PGOOD}
N 160 460 280 460 {lab=PGOOD}
N 320 460 620 460 {lab=HOLD}
N 1100 200 1100 330 {lab=VDD}
N 1100 390 1100 460 {lab=BOR}
N 1100 460 1100 530 {lab=BOR}
N 1100 590 1100 740 {lab=VSS}
N 1060 360 1060 460 {lab=GOOD}
N 1060 460 1060 560 {lab=GOOD}
N 980 460 1060 460 {lab=GOOD}
N 1100 460 1400 460 {lab=BOR}
N 1400 460 1500 460 {lab=BOR}
N 1400 460 1400 490 {lab=BOR}
N 1400 550 1400 740 {lab=VSS}
N 1860 200 1860 330 {lab=VDD}
N 1860 390 1860 460 {lab=KICK_DRIVE}
N 1860 460 1860 530 {lab=KICK_DRIVE}
N 1860 590 1860 740 {lab=VSS}
N 1820 360 1820 460 {lab=GOOD}
N 1820 460 1820 560 {lab=GOOD}
N 1740 460 1820 460 {lab=GOOD}
N 1860 460 2060 460 {lab=KICK_DRIVE}
N 2060 460 2220 460 {lab=KICK_DRIVE}
N 2260 200 2260 330 {lab=VDD}
N 2260 390 2260 460 {lab=KICK}
N 2260 460 2260 530 {lab=KICK}
N 2260 590 2260 740 {lab=VSS}
N 2220 360 2220 460 {lab=KICK_DRIVE}
N 2220 460 2220 560 {lab=KICK_DRIVE}
N 2260 460 2560 460 {lab=KICK}
N 2560 460 2660 460 {lab=KICK}
N 2560 460 2560 490 {lab=KICK}
N 2560 550 2560 740 {lab=VSS}
N 100 200 320 200 {lab=VDD}
N 320 200 1100 200 {lab=VDD}
N 1100 200 1860 200 {lab=VDD}
N 1860 200 2260 200 {lab=VDD}
N 100 740 320 740 {lab=VSS}
N 320 740 1100 740 {lab=VSS}
N 1100 740 1400 740 {lab=VSS}
N 1400 740 1860 740 {lab=VSS}
N 1860 740 2260 740 {lab=VSS}
N 2260 740 2560 740 {lab=VSS}
C {iopin.sym} -140 -640 0 1 {name=p1 lab=VDD}
C {iopin.sym} -140 -100 0 1 {name=p2 lab=VSS}
C {ipin.sym} -80 -380 0 0 {name=p3 lab=IN}
C {ipin.sym} 160 460 0 0 {name=p4 lab=PGOOD}
C {opin.sym} 3600 -380 0 0 {name=p5 lab=NBOR}
C {opin.sym} 1500 460 0 0 {name=p6 lab=BOR}
C {opin.sym} 2660 460 0 0 {name=p7 lab=KICK}
C {ipin.sym} 100 840 0 0 {name=p8 lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -560 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -440 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -320 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -470 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -290 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 360 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 560 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -560 0 0 {name=M9 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -460 0 0 {name=M10 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 -280 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -280 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 -480 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 -280 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 -480 0 0 {name=M15 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 -280 0 0 {name=M16 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 360 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 560 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 360 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 560 0 0 {name=M20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 360 0 0 {name=M21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 560 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -480 0 0 {name=M23A l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -510 0 1 {name=l81 lab=TIMER_CHAIN1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -280 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1340 -320 0 0 {name=C8 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -480 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -280 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -560 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 320 -440 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 580 -470 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 -320 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 320 -200 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 580 -290 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 580 -440 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 580 -320 0 1 {name=l8 lab=VDD}
C {lab_wire.sym} 380 -500 0 0 {name=l9 lab=UPPER}
C {lab_wire.sym} 380 -260 0 0 {name=l10 lab=LOWER}
C {lab_pin.sym} 440 -410 0 1 {name=l11 lab=VSS}
C {lab_wire.sym} 700 -380 0 0 {name=l12 lab=TRIGGER}
C {lab_pin.sym} 1100 -480 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1100 -280 0 1 {name=l14 lab=VSS}
C {lab_wire.sym} 1220 -380 0 0 {name=l15 lab=TIMER}
C {lab_pin.sym} 1560 -480 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1560 -280 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 2060 -560 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 2060 -460 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 2060 -280 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 2220 -280 0 1 {name=l21 lab=VSS}
C {lab_wire.sym} 2060 -510 0 0 {name=l22 lab=SERIES}
C {lab_wire.sym} 1760 -380 0 0 {name=l23 lab=TRIGGER_DELAYED}
C {lab_pin.sym} 2020 -560 0 0 {name=l24 lab=HOLD}
C {lab_pin.sym} 2180 -280 0 0 {name=l25 lab=HOLD}
C {lab_wire.sym} 2620 -380 0 0 {name=l26 lab=GOOD}
C {lab_pin.sym} 2860 -480 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 2860 -280 0 1 {name=l28 lab=VSS}
C {lab_wire.sym} 3060 -380 0 0 {name=l29 lab=DRIVE}
C {lab_pin.sym} 3260 -480 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 3260 -280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 360 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 320 560 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 620 460 0 1 {name=l34 lab=HOLD}
C {lab_pin.sym} 1100 360 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1100 560 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 980 460 0 0 {name=l37 lab=GOOD}
C {lab_pin.sym} 1860 360 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1860 560 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1740 460 0 0 {name=l40 lab=GOOD}
C {lab_wire.sym} 2060 460 0 0 {name=l41 lab=KICK_DRIVE}
C {lab_pin.sym} 2260 360 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 2260 560 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 100 200 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 100 740 0 0 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 360 0 0 {name=M27 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 330 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 3020 390 0 1 {name=l47 lab=HELD}
C {lab_pin.sym} 2980 360 0 0 {name=l48 lab=HELD}
C {lab_pin.sym} 3020 360 0 1 {name=l49 lab=HELD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 360 0 0 {name=M28A l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 330 0 1 {name=l50 lab=HELD_CHAIN1}
C {lab_pin.sym} 3220 390 0 1 {name=l51 lab=HELD}
C {lab_pin.sym} 3180 360 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 3220 360 0 1 {name=l53 lab=HELD}
C {sg13g2_pr/cap_cmim.sym} 3400 560 0 0 {name=C9 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 530 0 1 {name=l54 lab=HELD}
C {lab_pin.sym} 3400 590 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 360 0 0 {name=M29 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 330 0 1 {name=l56 lab=HELD}
C {lab_pin.sym} 3620 390 0 1 {name=l57 lab=FALL}
C {lab_pin.sym} 3580 360 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 3620 360 0 1 {name=l59 lab=HELD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 360 0 0 {name=M30 l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 330 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 3820 390 0 1 {name=l61 lab=SINK}
C {lab_pin.sym} 3780 360 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 3820 360 0 1 {name=l63 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 560 0 0 {name=M31 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 530 0 1 {name=l64 lab=SINK}
C {lab_pin.sym} 3820 590 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 3780 560 0 0 {name=l66 lab=SINK}
C {lab_pin.sym} 3820 560 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 560 0 0 {name=M32 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 530 0 1 {name=l68 lab=FALL}
C {lab_pin.sym} 3620 590 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 3580 560 0 0 {name=l70 lab=SINK}
C {lab_pin.sym} 3620 560 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 560 0 0 {name=M33 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 530 0 1 {name=l72 lab=TIMER}
C {lab_pin.sym} 4020 590 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 3980 560 0 0 {name=l74 lab=FALL}
C {lab_pin.sym} 4020 560 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1060 -480 0 0 {name=l80 lab=VSS}
T {REPEATED SERIES UNITS} 1100 -1000 0 0 0.2 0.2 {}
T {one 15u unit of M23 each} 1100 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -880 0 0 {name=M23B l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -910 0 1 {name=l100 lab=TIMER_CHAIN2}
C {lab_pin.sym} 1140 -850 0 1 {name=l101 lab=TIMER_CHAIN1}
C {lab_pin.sym} 1100 -880 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1140 -880 0 1 {name=l103 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -880 0 0 {name=M23C l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -910 0 1 {name=l104 lab=TIMER_CHAIN3}
C {lab_pin.sym} 1300 -850 0 1 {name=l105 lab=TIMER_CHAIN2}
C {lab_pin.sym} 1260 -880 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1300 -880 0 1 {name=l107 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -880 0 0 {name=M23D l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -910 0 1 {name=l108 lab=TIMER_CHAIN4}
C {lab_pin.sym} 1460 -850 0 1 {name=l109 lab=TIMER_CHAIN3}
C {lab_pin.sym} 1420 -880 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1460 -880 0 1 {name=l111 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -880 0 0 {name=M23E l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -910 0 1 {name=l112 lab=TIMER_CHAIN5}
C {lab_pin.sym} 1620 -850 0 1 {name=l113 lab=TIMER_CHAIN4}
C {lab_pin.sym} 1580 -880 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1620 -880 0 1 {name=l115 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -880 0 0 {name=M23F l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -910 0 1 {name=l116 lab=TIMER_CHAIN6}
C {lab_pin.sym} 1780 -850 0 1 {name=l117 lab=TIMER_CHAIN5}
C {lab_pin.sym} 1740 -880 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1780 -880 0 1 {name=l119 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -880 0 0 {name=M23G l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -910 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 1940 -850 0 1 {name=l121 lab=TIMER_CHAIN6}
C {lab_pin.sym} 1900 -880 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1940 -880 0 1 {name=l123 lab=VDD}
T {one 15u unit of M28 each} 1100 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -700 0 0 {name=M28B l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -730 0 1 {name=l124 lab=HELD_CHAIN2}
C {lab_pin.sym} 1140 -670 0 1 {name=l125 lab=HELD_CHAIN1}
C {lab_pin.sym} 1100 -700 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1140 -700 0 1 {name=l127 lab=HELD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -700 0 0 {name=M28C l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -730 0 1 {name=l128 lab=HELD_CHAIN3}
C {lab_pin.sym} 1300 -670 0 1 {name=l129 lab=HELD_CHAIN2}
C {lab_pin.sym} 1260 -700 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 1300 -700 0 1 {name=l131 lab=HELD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -700 0 0 {name=M28D l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -730 0 1 {name=l132 lab=HELD_CHAIN4}
C {lab_pin.sym} 1460 -670 0 1 {name=l133 lab=HELD_CHAIN3}
C {lab_pin.sym} 1420 -700 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1460 -700 0 1 {name=l135 lab=HELD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -700 0 0 {name=M28E l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 1 {name=l136 lab=HELD_CHAIN5}
C {lab_pin.sym} 1620 -670 0 1 {name=l137 lab=HELD_CHAIN4}
C {lab_pin.sym} 1580 -700 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1620 -700 0 1 {name=l139 lab=HELD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -700 0 0 {name=M28F l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -730 0 1 {name=l140 lab=HELD_CHAIN6}
C {lab_pin.sym} 1780 -670 0 1 {name=l141 lab=HELD_CHAIN5}
C {lab_pin.sym} 1740 -700 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 1780 -700 0 1 {name=l143 lab=HELD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -700 0 0 {name=M28G l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -730 0 1 {name=l144 lab=HELD_CHAIN7}
C {lab_pin.sym} 1940 -670 0 1 {name=l145 lab=HELD_CHAIN6}
C {lab_pin.sym} 1900 -700 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1940 -700 0 1 {name=l147 lab=HELD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -700 0 0 {name=M28H l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -730 0 1 {name=l148 lab=HELD_CHAIN8}
C {lab_pin.sym} 2100 -670 0 1 {name=l149 lab=HELD_CHAIN7}
C {lab_pin.sym} 2060 -700 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 2100 -700 0 1 {name=l151 lab=HELD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -700 0 0 {name=M28I l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -730 0 1 {name=l152 lab=HELD_CHAIN9}
C {lab_pin.sym} 2260 -670 0 1 {name=l153 lab=HELD_CHAIN8}
C {lab_pin.sym} 2220 -700 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 2260 -700 0 1 {name=l155 lab=HELD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -700 0 0 {name=M28J l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -730 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 2420 -670 0 1 {name=l157 lab=HELD_CHAIN9}
C {lab_pin.sym} 2380 -700 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 2420 -700 0 1 {name=l159 lab=HELD}
