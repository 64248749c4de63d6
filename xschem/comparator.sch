v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIRST STAGE} 120 -720 0 0 0.2 0.2 {}
T {3 uA tail, three units} 540 -590 0 0 0.2 0.2 {}
T {20 um2 for offset, wide for gm} 620 -470 0 0 0.2 0.2 {}
T {matched to M2} 260 -470 0 1 0.2 0.2 {}
T {long l, low offset share} 660 -170 0 0 0.2 0.2 {}
T {diode on the INN side} 230 -140 0 1 0.2 0.2 {}
T {Pair body at VDD. The body effect raises VSG,
which keeps the pair saturated with its inputs at 0.6 V (ff_hot).} 120 20 0 0 0.2 0.2 {}
T {STAGE1 CLAMP} 800 -290 0 0 0.2 0.2 {}
T {Limits STAGE1 to about one PMOS threshold to speed recovery
after a large input. It is off near the M7 trip level
and adds no offset.} 720 20 0 0 0.2 0.2 {}
T {SECOND STAGE} 1040 -720 0 0 0.2 0.2 {}
T {3 uA source, three units} 1340 -590 0 0 0.2 0.2 {}
T {small, light load on STAGE1} 1180 -160 0 1 0.2 0.2 {}
T {LOCAL BIAS} 1520 -720 0 0 0.2 0.2 {}
T {diode, as the bias cell's} 1780 -590 0 0 0.2 0.2 {}
T {1 uA from VBN} 1780 -140 0 0 0.2 0.2 {}
T {0.3 pF to VDD} 1980 -440 0 0 0.2 0.2 {}
T {The output edge kicks the gates of M1 and M6 through their overlap
and channel charge. A local mirror takes the kick, so it never reaches
the shared VBP and the preamplifier tails.} 1520 20 0 0 0.2 0.2 {}
N 440 -640 440 -600 {lab=VDD}
N 440 -540 440 -510 {lab=TAIL}
N 320 -510 440 -510 {lab=TAIL}
N 440 -510 560 -510 {lab=TAIL}
N 320 -510 320 -450 {lab=TAIL}
N 560 -510 560 -450 {lab=TAIL}
N 200 -420 280 -420 {lab=INN}
N 600 -420 680 -420 {lab=INP}
N 320 -390 320 -270 {lab=MIRROR}
N 320 -270 320 -180 {lab=MIRROR}
N 320 -180 320 -150 {lab=MIRROR}
N 560 -390 560 -240 {lab=STAGE1}
N 560 -240 560 -150 {lab=STAGE1}
N 360 -120 400 -120 {lab=MIRROR}
N 400 -120 520 -120 {lab=MIRROR}
N 400 -180 400 -120 {lab=MIRROR}
N 320 -180 400 -180 {lab=MIRROR}
N 320 -90 320 -40 {lab=VSS}
N 560 -90 560 -40 {lab=VSS}
N 860 -240 860 -180 {lab=STAGE1}
N 820 -150 820 -80 {lab=VSS}
N 820 -80 860 -80 {lab=VSS}
N 860 -120 860 -80 {lab=VSS}
N 860 -80 860 -40 {lab=VSS}
N 1240 -640 1240 -600 {lab=VDD}
N 1240 -540 1240 -330 {lab=OUT}
N 1240 -330 1240 -150 {lab=OUT}
N 560 -240 640 -240 {lab=STAGE1}
N 640 -240 860 -240 {lab=STAGE1}
N 860 -240 980 -240 {lab=STAGE1}
N 980 -240 1200 -240 {lab=STAGE1}
N 1200 -240 1200 -120 {lab=STAGE1}
N 1240 -90 1240 -40 {lab=VSS}
N 1240 -330 1360 -330 {lab=OUT}
N 1360 -330 1440 -330 {lab=OUT}
N 1680 -640 1680 -600 {lab=VDD}
N 1640 -570 1640 -510 {lab=VBPL}
N 1640 -510 1680 -510 {lab=VBPL}
N 1680 -540 1680 -510 {lab=VBPL}
N 1680 -510 1680 -360 {lab=VBPL}
N 1680 -360 1680 -300 {lab=VBPL}
N 1680 -300 1680 -150 {lab=VBPL}
N 1560 -120 1640 -120 {lab=VBN}
N 1960 -640 1960 -460 {lab=VDD}
N 1960 -400 1960 -360 {lab=VBPL}
N 1680 -360 1960 -360 {lab=VBPL}
N 1680 -90 1680 -40 {lab=VSS}
N 160 -640 440 -640 {lab=VDD}
N 440 -640 1240 -640 {lab=VDD}
N 1240 -640 1680 -640 {lab=VDD}
N 1680 -640 1960 -640 {lab=VDD}
N 160 -40 320 -40 {lab=VSS}
N 320 -40 560 -40 {lab=VSS}
N 560 -40 860 -40 {lab=VSS}
N 860 -40 980 -40 {lab=VSS}
N 980 -40 1240 -40 {lab=VSS}
N 1240 -40 1360 -40 {lab=VSS}
N 1360 -40 1680 -40 {lab=VSS}
C {iopin.sym} 160 -640 0 1 {name=p1 lab=VDD}
C {iopin.sym} 160 -40 0 1 {name=p2 lab=VSS}
C {ipin.sym} 680 -420 0 1 {name=p3 lab=INP}
C {ipin.sym} 200 -420 0 0 {name=p4 lab=INN}
C {opin.sym} 1440 -330 0 0 {name=p5 lab=OUT}
C {ipin.sym} 1560 120 0 0 {name=p6 lab=VBP}
C {ipin.sym} 1560 -120 0 0 {name=p7 lab=VBN}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -570 0 0 {name=M1 l=4u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -420 0 1 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -420 0 0 {name=M3 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -120 0 0 {name=M4 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -120 0 1 {name=M5 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -570 0 0 {name=M6 l=4u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -120 0 0 {name=M7 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -150 0 0 {name=M8 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -570 0 0 {name=M9 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -120 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1960 -430 2 0 {name=C3 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 -570 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 560 -420 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 320 -420 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 560 -120 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 320 -120 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 400 -570 0 0 {name=l6 lab=VBPL}
C {lab_wire.sym} 440 -510 0 0 {name=l7 lab=TAIL}
C {lab_wire.sym} 320 -270 0 0 {name=l8 lab=MIRROR}
C {lab_pin.sym} 860 -150 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1240 -570 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 1240 -120 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1200 -570 0 0 {name=l12 lab=VBPL}
C {lab_wire.sym} 640 -240 0 0 {name=l13 lab=STAGE1}
C {lab_pin.sym} 1680 -570 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1680 -120 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1680 -300 0 1 {name=l16 lab=VBPL}
