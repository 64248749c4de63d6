v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE} 120 -740 0 0 0.2 0.2 {}
T {unit, one 2 um finger like every copy} 230 -610 0 1 0.2 0.2 {}
T {unit mirror of M3} 660 -610 0 0 0.2 0.2 {}
T {four units, K = 4} 230 -340 0 1 0.2 0.2 {}
T {unit, sets VBN} 660 -340 0 0 0.2 0.2 {}
T {rppd for low drift, 1 uA at tt} 430 -190 0 0 0.2 0.2 {}
T {0.3 pF against kick-back} 190 -475 0 1 0.2 0.2 {}
T {0.3 pF against kick-back} 715 -310 0 0 0.2 0.2 {}
T {START-UP} 1100 -740 0 0 0.2 0.2 {}
T {Gate on VSS, not VBN. Its large gate area on VBN couples a falling VDD into VBN and stalls the core.} 1100 -710 0 0 0.2 0.2 {}
T {first of twelve, 50 nA pull-up} 1210 -610 0 1 0.2 0.2 {}
T {0.6 pF, KICK follows a VDD ramp} 1480 -560 0 0 0.2 0.2 {}
T {quarter unit, releases KICK} 1400 -310 0 0 0.2 0.2 {}
T {injects into the dead core} 1800 -450 0 0 0.2 0.2 {}
N 320 -640 320 -600 {lab=VDD}
N 560 -640 560 -600 {lab=VDD}
N 360 -570 400 -570 {lab=VBP}
N 400 -570 520 -570 {lab=VBP}
N 400 -570 400 -500 {lab=VBP}
N 320 -500 400 -500 {lab=VBP}
N 320 -540 320 -500 {lab=VBP}
N 320 -500 320 -440 {lab=VBP}
N 320 -440 320 -330 {lab=VBP}
N 560 -540 560 -440 {lab=VBN}
N 560 -440 560 -370 {lab=VBN}
N 560 -370 560 -330 {lab=VBN}
N 360 -300 480 -300 {lab=VBN}
N 480 -300 520 -300 {lab=VBN}
N 480 -370 480 -300 {lab=VBN}
N 480 -370 560 -370 {lab=VBN}
N 320 -270 320 -240 {lab=RS}
N 320 -240 320 -210 {lab=RS}
N 320 -150 320 -40 {lab=VSS}
N 560 -270 560 -40 {lab=VSS}
N 0 -440 100 -440 {lab=VBP}
N 100 -440 220 -440 {lab=VBP}
N 220 -440 320 -440 {lab=VBP}
N 220 -640 220 -550 {lab=VDD}
N 220 -490 220 -440 {lab=VBP}
N 560 -440 700 -440 {lab=VBN}
N 700 -440 920 -440 {lab=VBN}
N 700 -440 700 -410 {lab=VBN}
N 700 -350 700 -40 {lab=VSS}
N 1300 -640 1300 -600 {lab=VDD}
N 1300 -440 1300 -330 {lab=KICK}
N 1300 -270 1300 -40 {lab=VSS}
N 1460 -640 1460 -550 {lab=VDD}
N 1460 -490 1460 -440 {lab=KICK}
N 1300 -440 1380 -440 {lab=KICK}
N 1380 -440 1460 -440 {lab=KICK}
N 1460 -440 1660 -440 {lab=KICK}
N -100 -640 220 -640 {lab=VDD}
N 220 -640 320 -640 {lab=VDD}
N 320 -640 560 -640 {lab=VDD}
N 560 -640 1300 -640 {lab=VDD}
N 1300 -640 1460 -640 {lab=VDD}
N -100 -40 100 -40 {lab=VSS}
N 100 -40 320 -40 {lab=VSS}
N 320 -40 560 -40 {lab=VSS}
N 560 -40 700 -40 {lab=VSS}
N 700 -40 840 -40 {lab=VSS}
N 840 -40 1300 -40 {lab=VSS}
C {iopin.sym} -100 -640 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -100 -40 0 1 {name=p_VSS lab=VSS}
C {opin.sym} 0 -440 0 1 {name=p_VBP lab=VBP}
C {opin.sym} 920 -440 0 0 {name=p_VBN lab=VBN}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -570 0 1 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -570 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -300 0 1 {name=M2 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -300 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 -180 0 0 {name=R1 w=0.5e-6 l=262e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -570 0 0 {name=M7_1 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1460 -520 2 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -300 0 0 {name=M6 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -440 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 220 -520 2 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 -380 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -570 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 560 -570 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 320 -300 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 560 -300 0 1 {name=l4 lab=VSS}
C {lab_wire.sym} 320 -240 0 0 {name=l5 lab=RS}
C {lab_pin.sym} 1300 -570 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 1300 -300 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1700 -440 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 1260 -570 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 1260 -300 0 0 {name=l10 lab=VBN}
C {lab_wire.sym} 1380 -440 0 0 {name=l11 lab=KICK}
C {lab_pin.sym} 1700 -470 0 1 {name=l12 lab=VBP}
C {lab_pin.sym} 1700 -410 0 1 {name=l13 lab=VBN}
T {The 600 um pull-up channel is drawn as twelve equal series devices of 50 um, M7_1 to M7_12.} 1100 -1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -540 0 1 {name=l14 lab=K1}
T {1/12 of M7} 1090 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -940 0 0 {name=M7_2 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -940 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1120 -970 0 1 {name=l16 lab=K1}
C {lab_pin.sym} 1120 -910 0 1 {name=l17 lab=K2}
C {lab_pin.sym} 1120 -940 0 1 {name=l18 lab=VDD}
T {1/12 of M7} 1220 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1230 -940 0 0 {name=M7_3 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1210 -940 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1250 -970 0 1 {name=l20 lab=K2}
C {lab_pin.sym} 1250 -910 0 1 {name=l21 lab=K3}
C {lab_pin.sym} 1250 -940 0 1 {name=l22 lab=VDD}
T {1/12 of M7} 1350 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -940 0 0 {name=M7_4 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -940 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1380 -970 0 1 {name=l24 lab=K3}
C {lab_pin.sym} 1380 -910 0 1 {name=l25 lab=K4}
C {lab_pin.sym} 1380 -940 0 1 {name=l26 lab=VDD}
T {1/12 of M7} 1480 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1490 -940 0 0 {name=M7_5 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -940 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1510 -970 0 1 {name=l28 lab=K4}
C {lab_pin.sym} 1510 -910 0 1 {name=l29 lab=K5}
C {lab_pin.sym} 1510 -940 0 1 {name=l30 lab=VDD}
T {1/12 of M7} 1610 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -940 0 0 {name=M7_6 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 -940 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1640 -970 0 1 {name=l32 lab=K5}
C {lab_pin.sym} 1640 -910 0 1 {name=l33 lab=K6}
C {lab_pin.sym} 1640 -940 0 1 {name=l34 lab=VDD}
T {1/12 of M7} 1740 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 -940 0 0 {name=M7_7 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1730 -940 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1770 -970 0 1 {name=l36 lab=K6}
C {lab_pin.sym} 1770 -910 0 1 {name=l37 lab=K7}
C {lab_pin.sym} 1770 -940 0 1 {name=l38 lab=VDD}
T {1/12 of M7} 1870 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -940 0 0 {name=M7_8 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -940 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1900 -970 0 1 {name=l40 lab=K7}
C {lab_pin.sym} 1900 -910 0 1 {name=l41 lab=K8}
C {lab_pin.sym} 1900 -940 0 1 {name=l42 lab=VDD}
T {1/12 of M7} 2000 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2010 -940 0 0 {name=M7_9 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1990 -940 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2030 -970 0 1 {name=l44 lab=K8}
C {lab_pin.sym} 2030 -910 0 1 {name=l45 lab=K9}
C {lab_pin.sym} 2030 -940 0 1 {name=l46 lab=VDD}
T {1/12 of M7} 2130 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -940 0 0 {name=M7_10 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -940 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2160 -970 0 1 {name=l48 lab=K9}
C {lab_pin.sym} 2160 -910 0 1 {name=l49 lab=K10}
C {lab_pin.sym} 2160 -940 0 1 {name=l50 lab=VDD}
T {1/12 of M7} 2260 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2270 -940 0 0 {name=M7_11 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2250 -940 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2290 -970 0 1 {name=l52 lab=K10}
C {lab_pin.sym} 2290 -910 0 1 {name=l53 lab=K11}
C {lab_pin.sym} 2290 -940 0 1 {name=l54 lab=VDD}
T {1/12 of M7} 2390 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -940 0 0 {name=M7_12 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -940 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2420 -970 0 1 {name=l56 lab=K11}
C {lab_pin.sym} 2420 -910 0 1 {name=l57 lab=KICK}
C {lab_pin.sym} 2420 -940 0 1 {name=l58 lab=VDD}
