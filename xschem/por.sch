v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -600 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -700 -560 0 0 {name=p_VSS lab=VSS}
C {opin.sym} -700 -520 0 0 {name=p_PGOOD lab=PGOOD}
C {ipin.sym} -700 -480 0 0 {name=p_VBP lab=VBP}
C {ipin.sym} -700 -440 0 0 {name=p_VBN lab=VBN}
T {LEVEL DETECTOR} -500 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -560 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -530 0 1 {name=l1 lab=N1}
C {lab_pin.sym} -420 -560 0 0 {name=l2 lab=N1}
C {lab_pin.sym} -380 -590 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -380 -560 0 1 {name=l4 lab=VDD}
T {chain, body on source} -340 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -420 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -390 0 1 {name=l5 lab=N2}
C {lab_pin.sym} -420 -420 0 0 {name=l6 lab=N2}
C {lab_pin.sym} -380 -450 0 1 {name=l7 lab=N1}
C {lab_pin.sym} -380 -420 0 1 {name=l8 lab=N1}
T {chain, body on source} -340 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -280 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -310 0 1 {name=l9 lab=N2}
C {lab_pin.sym} -420 -280 0 0 {name=l10 lab=N2}
C {lab_pin.sym} -380 -250 0 1 {name=l11 lab=SENSE}
C {lab_pin.sym} -380 -280 0 1 {name=l12 lab=VSS}
T {chain, long as M1} -340 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -140 0 0 {name=M4 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -170 0 1 {name=l13 lab=SENSE}
C {lab_pin.sym} -420 -140 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} -380 -110 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -380 -140 0 1 {name=l16 lab=VSS}
T {quarter unit sink} -340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -560 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -530 0 1 {name=l17 lab=GOOD}
C {lab_pin.sym} -120 -560 0 0 {name=l18 lab=N1}
C {lab_pin.sym} -80 -590 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -80 -560 0 1 {name=l20 lab=VDD}
T {copies the chain current} -40 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -140 0 0 {name=M6 l=32u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -170 0 1 {name=l21 lab=GOOD}
C {lab_pin.sym} -120 -140 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} -80 -110 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -80 -140 0 1 {name=l24 lab=VSS}
T {eighth unit, trips at half the sink} -40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -140 0 0 {name=C1 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -170 0 1 {name=l25 lab=GOOD}
C {lab_pin.sym} 100 -110 0 1 {name=l26 lab=VSS}
T {GOOD starts low} 140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -560 0 0 {name=M7 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l27 lab=RESET}
C {lab_pin.sym} 280 -560 0 0 {name=l28 lab=GOOD}
C {lab_pin.sym} 320 -590 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 320 -560 0 1 {name=l30 lab=VDD}
T {long, slow input} 360 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -420 0 0 {name=M8 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -450 0 1 {name=l31 lab=RESET}
C {lab_pin.sym} 280 -420 0 0 {name=l32 lab=GOOD}
C {lab_pin.sym} 320 -390 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 320 -420 0 1 {name=l34 lab=VSS}
T {long, slow input} 360 -430 0 0 0.2 0.2 {}
T {HOLD TIMER} 600 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -560 0 0 {name=M9 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l35 lab=RAMP}
C {lab_pin.sym} 680 -560 0 0 {name=l36 lab=VBP}
C {lab_pin.sym} 720 -590 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 720 -560 0 1 {name=l38 lab=VDD}
T {quarter unit charge} 760 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -420 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -450 0 1 {name=l39 lab=RAMP}
C {lab_pin.sym} 680 -420 0 0 {name=l40 lab=RESET}
C {lab_pin.sym} 720 -390 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 720 -420 0 1 {name=l42 lab=VSS}
T {discharges RAMP on reset} 760 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -420 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -450 0 1 {name=l43 lab=RAMP}
C {lab_pin.sym} 900 -390 0 1 {name=l44 lab=VSS}
T {1.35 pF, hold 5 to 12 us} 940 -430 0 0 0.2 0.2 {}
T {THRESHOLD AND DRIVER} 1100 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -560 0 0 {name=M11 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l45 lab=HOLD}
C {lab_pin.sym} 1180 -560 0 0 {name=l46 lab=RAMP}
C {lab_pin.sym} 1220 -590 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1220 -560 0 1 {name=l48 lab=VDD}
T {long, trips near VDD/2} 1260 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -420 0 0 {name=M12 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -450 0 1 {name=l49 lab=HOLD}
C {lab_pin.sym} 1180 -420 0 0 {name=l50 lab=RAMP}
C {lab_pin.sym} 1220 -390 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 -420 0 1 {name=l52 lab=VSS}
T {long, low crowbar current} 1260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -260 0 0 {name=C9 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -290 0 1 {name=l53 lab=HOLD}
C {lab_pin.sym} 1200 -230 0 1 {name=l54 lab=VDD}
T {37 fF, HOLD follows a VDD ramp} 1240 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -560 0 0 {name=M13 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l55 lab=PGOOD}
C {lab_pin.sym} 1580 -560 0 0 {name=l56 lab=HOLD}
C {lab_pin.sym} 1620 -590 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1620 -560 0 1 {name=l58 lab=VDD}
T {PGOOD driver} 1660 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -420 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -450 0 1 {name=l59 lab=PGOOD}
C {lab_pin.sym} 1580 -420 0 0 {name=l60 lab=HOLD}
C {lab_pin.sym} 1620 -390 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1620 -420 0 1 {name=l62 lab=VSS}
T {PGOOD driver} 1660 -430 0 0 0.2 0.2 {}
T {WIRE LOADS} -500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 120 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -400 90 0 1 {name=l63 lab=SENSE}
C {lab_pin.sym} -400 150 0 1 {name=l64 lab=VSS}
T {SENSE route} -380 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -250 120 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -250 90 0 1 {name=l65 lab=GOOD}
C {lab_pin.sym} -250 150 0 1 {name=l66 lab=VSS}
T {GOOD route} -230 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 120 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 90 0 1 {name=l67 lab=RESET}
C {lab_pin.sym} -100 150 0 1 {name=l68 lab=VSS}
T {RESET route} -80 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 50 120 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 50 90 0 1 {name=l69 lab=RAMP}
C {lab_pin.sym} 50 150 0 1 {name=l70 lab=VSS}
T {RAMP route} 70 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 120 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 90 0 1 {name=l71 lab=HOLD}
C {lab_pin.sym} 200 150 0 1 {name=l72 lab=VSS}
T {HOLD route} 220 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 350 120 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 350 90 0 1 {name=l73 lab=PGOOD}
C {lab_pin.sym} 350 150 0 1 {name=l74 lab=VSS}
T {PGOOD route} 370 110 0 0 0.2 0.2 {}
