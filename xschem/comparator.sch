v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/draw/comparator_output.py, edit that and run it again} 0 -800 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -280 0 1 {name=p5 lab=OUT}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=VBP}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=VBN}
T {VBN is not used} -400 -160 0 0 0.2 0.2 {}
T {FIRST STAGE} 0 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 l=4u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {3 uA tail, three units} 90 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 20 -280 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=STAGE1}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=VDD}
T {20 um2 for offset, wide for gm} 90 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=M3 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -250 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 420 -280 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 420 -220 0 1 {name=l11 lab=MIRROR}
C {lab_pin.sym} 420 -250 0 1 {name=l12 lab=VDD}
T {matched to M2} 490 -260 0 0 0.2 0.2 {}
T {Pair body at VDD. The body effect raises VSG,
which keeps the pair saturated with its inputs at 0.6 V (ff_hot).} -400 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M4 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l13 lab=MIRROR}
C {lab_pin.sym} 20 -130 0 1 {name=l14 lab=STAGE1}
C {lab_pin.sym} 20 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=VSS}
T {long l, low offset share} 90 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=M5 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l17 lab=MIRROR}
C {lab_pin.sym} 420 -130 0 1 {name=l18 lab=MIRROR}
C {lab_pin.sym} 420 -70 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l20 lab=VSS}
T {diode on the INN side} 490 -110 0 0 0.2 0.2 {}
T {SECOND STAGE} 800 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=M6 l=4u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l21 lab=VBP_LOCAL}
C {lab_pin.sym} 820 -430 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 820 -370 0 1 {name=l23 lab=OUT}
C {lab_pin.sym} 820 -400 0 1 {name=l24 lab=VDD}
T {3 uA source, three units} 890 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=M7 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l25 lab=STAGE1}
C {lab_pin.sym} 820 -130 0 1 {name=l26 lab=OUT}
C {lab_pin.sym} 820 -70 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l28 lab=VSS}
T {small, light load on STAGE1} 890 -110 0 0 0.2 0.2 {}
T {STAGE1 CLAMP} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 130 0 0 {name=M8 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 130 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l30 lab=STAGE1}
C {lab_pin.sym} 420 160 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=l32 lab=VDD}
T {Limits STAGE1 to about one PMOS threshold to speed recovery
after a large input. It is off near the M7 trip level
and adds no offset.} 490 120 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 330 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 300 0 1 {name=l33 lab=STAGE1}
C {lab_pin.sym} 0 360 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 330 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 300 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 200 360 0 1 {name=l36 lab=VSS}
T {route to the output cell} 220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -400 0 0 {name=R1 w=0.5e-6 l=200e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -430 0 1 {name=l37 lab=VBP}
C {lab_pin.sym} 1200 -370 0 1 {name=l38 lab=VBP_LOCAL}
C {sg13g2_pr/cap_cmim.sym} 1400 -400 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -430 0 1 {name=l39 lab=VBP_LOCAL}
C {lab_pin.sym} 1400 -370 0 1 {name=l40 lab=VDD}
