v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LEVEL DETECTOR} 120 -740 0 0 0.2 0.2 {}
T {chain, body on source} 220 -570 0 1 0.2 0.2 {}
T {chain, body on source (own well on N1)} 260 -450 0 1 0.2 0.2 {}
T {chain, long as M1} 260 -330 0 1 0.2 0.2 {}
T {quarter unit sink} 260 -180 0 1 0.2 0.2 {}
T {copies the chain current} 720 -570 0 0 0.2 0.2 {}
T {eighth unit, trips at half the sink} 560 -245 0 1 0.2 0.2 {}
T {GOOD starts low} 755 -270 0 0 0.2 0.2 {}
T {long, slow input} 1140 -490 0 0 0.2 0.2 {}
T {long, slow input} 1140 -290 0 0 0.2 0.2 {}
T {HOLD TIMER} 1360 -740 0 0 0.2 0.2 {}
T {quarter unit charge} 1660 -490 0 0 0.2 0.2 {}
T {discharges RAMP on reset} 1660 -290 0 0 0.2 0.2 {}
T {1.35 pF, hold 5 to 12 us} 1875 -250 0 0 0.2 0.2 {}
T {THRESHOLD AND DRIVER} 2060 -740 0 0 0.2 0.2 {}
T {long, trips near VDD/2} 2360 -490 0 0 0.2 0.2 {}
T {long, low crowbar current} 2360 -290 0 0 0.2 0.2 {}
T {37 fF, HOLD follows a VDD ramp} 2580 -560 0 0 0.2 0.2 {}
T {PGOOD driver} 3000 -490 0 0 0.2 0.2 {}
T {PGOOD driver} 3000 -290 0 0 0.2 0.2 {}
N 320 -640 320 -590 {lab=VDD}
N 320 -530 320 -500 {lab=N1}
N 320 -500 320 -470 {lab=N1}
N 360 -560 400 -560 {lab=N1}
N 400 -560 580 -560 {lab=N1}
N 400 -560 400 -500 {lab=N1}
N 320 -500 380 -500 {lab=N1}
N 380 -500 400 -500 {lab=N1}
N 320 -410 320 -395 {lab=N2}
N 320 -395 320 -380 {lab=N2}
N 320 -380 320 -350 {lab=N2}
N 280 -440 280 -380 {lab=N2}
N 280 -380 320 -380 {lab=N2}
N 280 -380 280 -320 {lab=N2}
N 320 -290 320 -260 {lab=SENSE}
N 320 -260 320 -230 {lab=SENSE}
N 320 -170 320 -100 {lab=VSS}
N 220 -260 320 -260 {lab=SENSE}
N 620 -640 620 -590 {lab=VDD}
N 620 -530 620 -380 {lab=GOOD}
N 620 -380 620 -230 {lab=GOOD}
N 620 -170 620 -100 {lab=VSS}
N 500 -200 580 -200 {lab=VBN}
N 620 -380 680 -380 {lab=GOOD}
N 680 -380 740 -380 {lab=GOOD}
N 740 -380 1000 -380 {lab=GOOD}
N 740 -380 740 -350 {lab=GOOD}
N 740 -290 740 -100 {lab=VSS}
N 1040 -640 1040 -510 {lab=VDD}
N 1040 -450 1040 -380 {lab=RESET}
N 1040 -380 1040 -310 {lab=RESET}
N 1040 -250 1040 -100 {lab=VSS}
N 1000 -480 1000 -380 {lab=GOOD}
N 1000 -380 1000 -280 {lab=GOOD}
N 1560 -640 1560 -510 {lab=VDD}
N 1560 -450 1560 -380 {lab=RAMP}
N 1560 -380 1560 -310 {lab=RAMP}
N 1560 -250 1560 -100 {lab=VSS}
N 1440 -480 1520 -480 {lab=VBP}
N 1040 -380 1200 -380 {lab=RESET}
N 1200 -380 1520 -380 {lab=RESET}
N 1520 -380 1520 -280 {lab=RESET}
N 1560 -380 1720 -380 {lab=RAMP}
N 1720 -380 1860 -380 {lab=RAMP}
N 1860 -380 2220 -380 {lab=RAMP}
N 1860 -380 1860 -350 {lab=RAMP}
N 1860 -290 1860 -100 {lab=VSS}
N 2260 -640 2260 -510 {lab=VDD}
N 2260 -450 2260 -380 {lab=HOLD}
N 2260 -380 2260 -310 {lab=HOLD}
N 2260 -250 2260 -100 {lab=VSS}
N 2220 -480 2220 -380 {lab=RAMP}
N 2220 -380 2220 -280 {lab=RAMP}
N 2260 -380 2420 -380 {lab=HOLD}
N 2420 -380 2560 -380 {lab=HOLD}
N 2560 -380 2860 -380 {lab=HOLD}
N 2560 -640 2560 -470 {lab=VDD}
N 2560 -410 2560 -380 {lab=HOLD}
N 2900 -640 2900 -510 {lab=VDD}
N 2900 -450 2900 -380 {lab=PGOOD}
N 2900 -380 2900 -310 {lab=PGOOD}
N 2900 -250 2900 -100 {lab=VSS}
N 2860 -480 2860 -380 {lab=HOLD}
N 2860 -380 2860 -280 {lab=HOLD}
N 2900 -380 3320 -380 {lab=PGOOD}
N -40 -640 320 -640 {lab=VDD}
N 320 -640 620 -640 {lab=VDD}
N 620 -640 1040 -640 {lab=VDD}
N 1040 -640 1560 -640 {lab=VDD}
N 1560 -640 2260 -640 {lab=VDD}
N 2260 -640 2560 -640 {lab=VDD}
N 2560 -640 2900 -640 {lab=VDD}
N -40 -100 320 -100 {lab=VSS}
N 320 -100 620 -100 {lab=VSS}
N 620 -100 740 -100 {lab=VSS}
N 740 -100 1040 -100 {lab=VSS}
N 1040 -100 1560 -100 {lab=VSS}
N 1560 -100 1860 -100 {lab=VSS}
N 1860 -100 2260 -100 {lab=VSS}
N 2260 -100 2900 -100 {lab=VSS}
C {iopin.sym} -40 -640 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -40 -100 0 1 {name=p_VSS lab=VSS}
C {opin.sym} 3320 -380 0 0 {name=p_PGOOD lab=PGOOD}
C {ipin.sym} 1440 -480 0 0 {name=p_VBP lab=VBP}
C {ipin.sym} 500 -200 0 0 {name=p_VBN lab=VBN}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -560 0 1 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -440 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -320 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=M4 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -560 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M6 l=32u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 740 -320 0 0 {name=C1 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -480 0 0 {name=M7 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -280 0 0 {name=M8 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -480 0 0 {name=M9 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -280 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1860 -320 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -480 0 0 {name=M11 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -280 0 0 {name=M12 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2560 -440 2 0 {name=C9 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 -480 0 0 {name=M13 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 -280 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -560 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 320 -440 0 1 {name=l2 lab=N1}
C {lab_pin.sym} 320 -320 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 620 -560 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 620 -200 0 1 {name=l6 lab=VSS}
C {lab_wire.sym} 380 -500 0 0 {name=l7 lab=N1}
C {lab_wire.sym} 320 -395 0 0 {name=l8 lab=N2}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=VBN}
C {lab_wire.sym} 220 -260 0 0 {name=l10 lab=SENSE}
C {lab_wire.sym} 680 -380 0 0 {name=l11 lab=GOOD}
C {lab_pin.sym} 1040 -480 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 1040 -280 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1560 -480 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1560 -280 0 1 {name=l15 lab=VSS}
C {lab_wire.sym} 1200 -380 0 0 {name=l16 lab=RESET}
C {lab_wire.sym} 1720 -380 0 0 {name=l17 lab=RAMP}
C {lab_pin.sym} 2260 -480 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 2260 -280 0 1 {name=l19 lab=VSS}
C {lab_wire.sym} 2420 -380 0 0 {name=l20 lab=HOLD}
C {lab_pin.sym} 2900 -480 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2900 -280 0 1 {name=l22 lab=VSS}
