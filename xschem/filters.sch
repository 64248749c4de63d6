v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT LOW-PASSES} 40 -480 0 0 0.3 0.3 {}
T {GATE FILTERS} 1280 -480 0 0 0.3 0.3 {}
T {200k, light load on the tap} 180 -330 0 1 0.15 0.15 {}
T {0.35 pF plus the M2P gate, 100 ns} 180 -230 0 1 0.15 0.15 {}
T {equal to the tap side} 800 -230 0 1 0.15 0.15 {}
T {150k, second pole near 4 MHz} 1420 -330 0 1 0.15 0.15 {}
T {0.8 pF, most of the loop capacitance} 1420 -230 0 1 0.15 0.15 {}
N 100 -380 200 -380 {lab=INP}
N 200 -380 200 -350 {lab=INP}
N 200 -290 200 -260 {lab=INP_LP}
N 200 -260 200 -230 {lab=INP_LP}
N 200 -260 400 -260 {lab=INP_LP}
N 200 -170 200 -100 {lab=VSS}
N 720 -380 820 -380 {lab=INN}
N 820 -380 820 -350 {lab=INN}
N 820 -290 820 -260 {lab=INN_LP}
N 820 -260 820 -230 {lab=INN_LP}
N 820 -260 1020 -260 {lab=INN_LP}
N 820 -170 820 -100 {lab=VSS}
N 1340 -380 1440 -380 {lab=CTRLP}
N 1440 -380 1440 -350 {lab=CTRLP}
N 1440 -290 1440 -260 {lab=GATEP}
N 1440 -260 1440 -230 {lab=GATEP}
N 1440 -260 1640 -260 {lab=GATEP}
N 1440 -170 1440 -100 {lab=VSS}
N 1960 -380 2060 -380 {lab=CTRLN}
N 2060 -380 2060 -350 {lab=CTRLN}
N 2060 -290 2060 -260 {lab=GATEN}
N 2060 -260 2060 -230 {lab=GATEN}
N 2060 -260 2260 -260 {lab=GATEN}
N 2060 -170 2060 -100 {lab=VSS}
N 80 -100 200 -100 {lab=VSS}
N 200 -100 820 -100 {lab=VSS}
N 820 -100 1440 -100 {lab=VSS}
N 1440 -100 2060 -100 {lab=VSS}
C {ipin.sym} 100 -380 0 0 {name=p1 lab=INP}
C {ipin.sym} 720 -380 0 0 {name=p2 lab=INN}
C {opin.sym} 400 -260 0 0 {name=p3 lab=INP_LP}
C {opin.sym} 1020 -260 0 0 {name=p4 lab=INN_LP}
C {ipin.sym} 1340 -380 0 0 {name=p5 lab=CTRLP}
C {ipin.sym} 1960 -380 0 0 {name=p6 lab=CTRLN}
C {opin.sym} 1640 -260 0 0 {name=p7 lab=GATEP}
C {opin.sym} 2260 -260 0 0 {name=p8 lab=GATEN}
C {iopin.sym} 80 -100 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -320 0 0 {name=RLPP w=0.5e-6 l=390e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=CLPP model=cap_cmim w=15.3e-6 l=15.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 820 -320 0 0 {name=RLPN w=0.5e-6 l=390e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 820 -200 0 0 {name=CLPN model=cap_cmim w=15.3e-6 l=15.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1440 -320 0 0 {name=RGP w=0.5e-6 l=290e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1440 -200 0 0 {name=CGP model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2060 -320 0 0 {name=RGN w=0.5e-6 l=290e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2060 -200 0 0 {name=CGN model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
