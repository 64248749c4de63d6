v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -500 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -600 -460 0 0 {name=p_VSS lab=VSS}
C {opin.sym} -600 -420 0 0 {name=p_VBP lab=VBP}
C {opin.sym} -600 -380 0 0 {name=p_VBN lab=VBN}
T {CORE} -400 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -400 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -370 0 1 {name=l1 lab=VBP}
C {lab_pin.sym} -320 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} -280 -430 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -280 -400 0 1 {name=l4 lab=VDD}
T {unit, sets VBP} -240 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l5 lab=VBN}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 20 -430 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=VDD}
T {unit mirror of M3} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -200 0 0 {name=M2 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l9 lab=VBP}
C {lab_pin.sym} -320 -200 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} -280 -170 0 1 {name=l11 lab=RS}
C {lab_pin.sym} -280 -200 0 1 {name=l12 lab=VSS}
T {four units, K = 4} -240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=VBN}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=VSS}
T {unit, sets VBN} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 -50 0 0 {name=R1 w=0.5e-6 l=262e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 -80 0 1 {name=l17 lab=RS}
C {lab_pin.sym} -280 -20 0 1 {name=l18 lab=VSS}
T {rppd for low drift, 1 uA at tt} -240 -60 0 0 0.2 0.2 {}
T {START-UP} 300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=M7 l=600u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l19 lab=KICK}
C {lab_pin.sym} 380 -400 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 420 -430 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=l22 lab=VDD}
T {long, 50 nA pull-up} 460 -410 0 0 0.2 0.2 {}
T {Gate on VSS, not VBN. Its large gate area on VBN couples a falling VDD into VBN and stalls the core.} 300 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 1 {name=l23 lab=KICK}
C {lab_pin.sym} 800 -370 0 1 {name=l24 lab=VDD}
T {0.6 pF, KICK follows a VDD ramp} 840 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M6 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l25 lab=KICK}
C {lab_pin.sym} 380 -200 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 420 -170 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l28 lab=VSS}
T {quarter unit, releases KICK} 460 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l29 lab=VBP}
C {lab_pin.sym} 780 -200 0 0 {name=l30 lab=KICK}
C {lab_pin.sym} 820 -170 0 1 {name=l31 lab=VBN}
C {lab_pin.sym} 820 -200 0 1 {name=l32 lab=VSS}
T {injects into the dead core} 860 -210 0 0 0.2 0.2 {}
T {DECOUPLING} -400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 150 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 120 0 1 {name=l33 lab=VBP}
C {lab_pin.sym} -300 180 0 1 {name=l34 lab=VDD}
T {0.3 pF against kick-back} -260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 1 {name=l35 lab=VBN}
C {lab_pin.sym} 0 180 0 1 {name=l36 lab=VSS}
T {0.3 pF against kick-back} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 150 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 120 0 1 {name=l37 lab=VBP}
C {lab_pin.sym} 300 180 0 1 {name=l38 lab=VSS}
T {VBP route} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 150 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 450 120 0 1 {name=l39 lab=VBN}
C {lab_pin.sym} 450 180 0 1 {name=l40 lab=VSS}
T {VBN route} 490 140 0 0 0.2 0.2 {}
