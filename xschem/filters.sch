v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT LOW-PASSES} 0 -420 0 0 0.3 0.3 {}
T {GATE FILTERS} 600 -420 0 0 0.3 0.3 {}
T {200k, light load on the tap} 20 -320 0 0 0.15 0.15 {}
T {0.35 pF plus the M2P gate, 100 ns} 20 -220 0 0 0.15 0.15 {}
T {equal to the tap side} 320 -220 0 0 0.15 0.15 {}
T {150k, second pole near 4 MHz} 620 -320 0 0 0.15 0.15 {}
T {0.8 pF, most of the loop capacitance} 620 -220 0 0 0.15 0.15 {}
T {wire loads} 1200 -350 0 0 0.15 0.15 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -540 0 0 {name=p3 lab=INP_LP}
C {opin.sym} -400 -510 0 0 {name=p4 lab=INN_LP}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=CTRLP}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=CTRLN}
C {opin.sym} -400 -420 0 0 {name=p7 lab=GATEP}
C {opin.sym} -400 -390 0 0 {name=p8 lab=GATEN}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RLPP w=0.5e-6 l=390e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=INP_LP}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CLPP model=cap_cmim w=15.3e-6 l=15.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l3 lab=INP_LP}
C {lab_pin.sym} 0 -170 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=RLPN w=0.5e-6 l=390e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 300 -270 0 0 {name=l6 lab=INN_LP}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CLPN model=cap_cmim w=15.3e-6 l=15.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l7 lab=INN_LP}
C {lab_pin.sym} 300 -170 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=RGP w=0.5e-6 l=290e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 0 {name=l9 lab=CTRLP}
C {lab_pin.sym} 600 -270 0 0 {name=l10 lab=GATEP}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CGP model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l11 lab=GATEP}
C {lab_pin.sym} 600 -170 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=RGN w=0.5e-6 l=290e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -330 0 0 {name=l13 lab=CTRLN}
C {lab_pin.sym} 900 -270 0 0 {name=l14 lab=GATEN}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=CGN model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l15 lab=GATEN}
C {lab_pin.sym} 900 -170 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 -300 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l17 lab=INP_LP}
C {lab_pin.sym} 1200 -270 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 -300 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 0 {name=l19 lab=INN_LP}
C {lab_pin.sym} 1260 -270 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1320 -300 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l21 lab=GATEP}
C {lab_pin.sym} 1320 -270 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1380 -300 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 0 {name=l23 lab=GATEN}
C {lab_pin.sym} 1380 -270 0 0 {name=l24 lab=VSS}
