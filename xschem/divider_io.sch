v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -2600 0 0 {name=p1 lab=VMON}
C {ipin.sym} -700 -2540 0 0 {name=p2 lab=TRIM0}
C {ipin.sym} -700 -2480 0 0 {name=p3 lab=TRIM1}
C {ipin.sym} -700 -2420 0 0 {name=p4 lab=TRIM2}
C {ipin.sym} -700 -2360 0 0 {name=p5 lab=TRIM3}
C {ipin.sym} -700 -2300 0 0 {name=p6 lab=TRIM4}
C {ipin.sym} -700 -2240 0 0 {name=p7 lab=BOR}
C {ipin.sym} -700 -2180 0 0 {name=p8 lab=KICK}
C {iopin.sym} -700 -2120 0 0 {name=p9 lab=VDD}
C {ipin.sym} -700 -2060 0 0 {name=p10 lab=VBN}
C {iopin.sym} -700 -2000 0 0 {name=p11 lab=VSS}
C {opin.sym} -700 -1940 0 0 {name=p12 lab=TAP}
T {R_T, 124 units in series, then the trim segments: 128 units at code 0, so the pin's 2.90 V puts 0.600 V on TAP} 0 -2640 0 0 0.3 0.3 {}
T {one rhigh unit everywhere (w=3u l=7.7u, 3.64k at tt), as in the core divider, so every leg tracks} 0 -2610 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 -2500 0 0 {name=RT1 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 130 -2500 2 1 {name=RT2 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 260 -2500 0 0 {name=RT3 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 390 -2500 2 1 {name=RT4 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 -2500 0 0 {name=RT5 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 650 -2500 2 1 {name=RT6 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 780 -2500 0 0 {name=RT7 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 910 -2500 2 1 {name=RT8 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 -2500 0 0 {name=RT9 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1170 -2500 2 1 {name=RT10 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 -2500 0 0 {name=RT11 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1430 -2500 2 1 {name=RT12 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 -2500 0 0 {name=RT13 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1690 -2500 2 1 {name=RT14 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1820 -2500 0 0 {name=RT15 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1950 -2500 2 1 {name=RT16 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1950 -2280 0 0 {name=RT17 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1820 -2280 2 1 {name=RT18 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1690 -2280 0 0 {name=RT19 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 -2280 2 1 {name=RT20 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1430 -2280 0 0 {name=RT21 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 -2280 2 1 {name=RT22 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1170 -2280 0 0 {name=RT23 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 -2280 2 1 {name=RT24 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 910 -2280 0 0 {name=RT25 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 780 -2280 2 1 {name=RT26 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 650 -2280 0 0 {name=RT27 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 -2280 2 1 {name=RT28 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 390 -2280 0 0 {name=RT29 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 260 -2280 2 1 {name=RT30 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 130 -2280 0 0 {name=RT31 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 -2280 2 1 {name=RT32 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 -2060 0 0 {name=RT33 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 130 -2060 2 1 {name=RT34 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 260 -2060 0 0 {name=RT35 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 390 -2060 2 1 {name=RT36 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 -2060 0 0 {name=RT37 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 650 -2060 2 1 {name=RT38 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 780 -2060 0 0 {name=RT39 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 910 -2060 2 1 {name=RT40 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 -2060 0 0 {name=RT41 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1170 -2060 2 1 {name=RT42 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 -2060 0 0 {name=RT43 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1430 -2060 2 1 {name=RT44 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 -2060 0 0 {name=RT45 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1690 -2060 2 1 {name=RT46 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1820 -2060 0 0 {name=RT47 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1950 -2060 2 1 {name=RT48 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1950 -1840 0 0 {name=RT49 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1820 -1840 2 1 {name=RT50 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1690 -1840 0 0 {name=RT51 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 -1840 2 1 {name=RT52 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1430 -1840 0 0 {name=RT53 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 -1840 2 1 {name=RT54 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1170 -1840 0 0 {name=RT55 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 -1840 2 1 {name=RT56 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 910 -1840 0 0 {name=RT57 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 780 -1840 2 1 {name=RT58 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 650 -1840 0 0 {name=RT59 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 -1840 2 1 {name=RT60 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 390 -1840 0 0 {name=RT61 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 260 -1840 2 1 {name=RT62 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 130 -1840 0 0 {name=RT63 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 -1840 2 1 {name=RT64 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 -1620 0 0 {name=RT65 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 130 -1620 2 1 {name=RT66 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 260 -1620 0 0 {name=RT67 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 390 -1620 2 1 {name=RT68 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 -1620 0 0 {name=RT69 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 650 -1620 2 1 {name=RT70 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 780 -1620 0 0 {name=RT71 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 910 -1620 2 1 {name=RT72 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 -1620 0 0 {name=RT73 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1170 -1620 2 1 {name=RT74 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 -1620 0 0 {name=RT75 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1430 -1620 2 1 {name=RT76 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 -1620 0 0 {name=RT77 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1690 -1620 2 1 {name=RT78 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1820 -1620 0 0 {name=RT79 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1950 -1620 2 1 {name=RT80 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1950 -1400 0 0 {name=RT81 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1820 -1400 2 1 {name=RT82 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1690 -1400 0 0 {name=RT83 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 -1400 2 1 {name=RT84 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1430 -1400 0 0 {name=RT85 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 -1400 2 1 {name=RT86 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1170 -1400 0 0 {name=RT87 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 -1400 2 1 {name=RT88 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 910 -1400 0 0 {name=RT89 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 780 -1400 2 1 {name=RT90 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 650 -1400 0 0 {name=RT91 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 -1400 2 1 {name=RT92 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 390 -1400 0 0 {name=RT93 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 260 -1400 2 1 {name=RT94 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 130 -1400 0 0 {name=RT95 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 -1400 2 1 {name=RT96 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 -1180 0 0 {name=RT97 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 130 -1180 2 1 {name=RT98 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 260 -1180 0 0 {name=RT99 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 390 -1180 2 1 {name=RT100 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 -1180 0 0 {name=RT101 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 650 -1180 2 1 {name=RT102 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 780 -1180 0 0 {name=RT103 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 910 -1180 2 1 {name=RT104 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 -1180 0 0 {name=RT105 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1170 -1180 2 1 {name=RT106 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 -1180 0 0 {name=RT107 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1430 -1180 2 1 {name=RT108 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 -1180 0 0 {name=RT109 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1690 -1180 2 1 {name=RT110 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1820 -1180 0 0 {name=RT111 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1950 -1180 2 1 {name=RT112 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1950 -960 0 0 {name=RT113 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1820 -960 2 1 {name=RT114 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1690 -960 0 0 {name=RT115 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 -960 2 1 {name=RT116 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1430 -960 0 0 {name=RT117 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 -960 2 1 {name=RT118 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1170 -960 0 0 {name=RT119 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 -960 2 1 {name=RT120 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 910 -960 0 0 {name=RT121 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 780 -960 2 1 {name=RT122 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 650 -960 0 0 {name=RT123 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 -960 2 1 {name=RT124 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -2530 0 0 {name=l1 lab=VMON}
C {lab_pin.sym} 520 -990 0 1 {name=l2 lab=trim_top}
N 0 -2470 130 -2470 {}
N 130 -2530 260 -2530 {}
N 260 -2470 390 -2470 {}
N 390 -2530 520 -2530 {}
N 520 -2470 650 -2470 {}
N 650 -2530 780 -2530 {}
N 780 -2470 910 -2470 {}
N 910 -2530 1040 -2530 {}
N 1040 -2470 1170 -2470 {}
N 1170 -2530 1300 -2530 {}
N 1300 -2470 1430 -2470 {}
N 1430 -2530 1560 -2530 {}
N 1560 -2470 1690 -2470 {}
N 1690 -2530 1820 -2530 {}
N 1820 -2470 1950 -2470 {}
N 1950 -2530 2010 -2530 {}
N 2010 -2530 2010 -2310 {}
N 2010 -2310 1950 -2310 {}
N 1950 -2250 1820 -2250 {}
N 1820 -2310 1690 -2310 {}
N 1690 -2250 1560 -2250 {}
N 1560 -2310 1430 -2310 {}
N 1430 -2250 1300 -2250 {}
N 1300 -2310 1170 -2310 {}
N 1170 -2250 1040 -2250 {}
N 1040 -2310 910 -2310 {}
N 910 -2250 780 -2250 {}
N 780 -2310 650 -2310 {}
N 650 -2250 520 -2250 {}
N 520 -2310 390 -2310 {}
N 390 -2250 260 -2250 {}
N 260 -2310 130 -2310 {}
N 130 -2250 0 -2250 {}
N 0 -2310 -60 -2310 {}
N -60 -2310 -60 -2090 {}
N -60 -2090 0 -2090 {}
N 0 -2030 130 -2030 {}
N 130 -2090 260 -2090 {}
N 260 -2030 390 -2030 {}
N 390 -2090 520 -2090 {}
N 520 -2030 650 -2030 {}
N 650 -2090 780 -2090 {}
N 780 -2030 910 -2030 {}
N 910 -2090 1040 -2090 {}
N 1040 -2030 1170 -2030 {}
N 1170 -2090 1300 -2090 {}
N 1300 -2030 1430 -2030 {}
N 1430 -2090 1560 -2090 {}
N 1560 -2030 1690 -2030 {}
N 1690 -2090 1820 -2090 {}
N 1820 -2030 1950 -2030 {}
N 1950 -2090 2010 -2090 {}
N 2010 -2090 2010 -1870 {}
N 2010 -1870 1950 -1870 {}
N 1950 -1810 1820 -1810 {}
N 1820 -1870 1690 -1870 {}
N 1690 -1810 1560 -1810 {}
N 1560 -1870 1430 -1870 {}
N 1430 -1810 1300 -1810 {}
N 1300 -1870 1170 -1870 {}
N 1170 -1810 1040 -1810 {}
N 1040 -1870 910 -1870 {}
N 910 -1810 780 -1810 {}
N 780 -1870 650 -1870 {}
N 650 -1810 520 -1810 {}
N 520 -1870 390 -1870 {}
N 390 -1810 260 -1810 {}
N 260 -1870 130 -1870 {}
N 130 -1810 0 -1810 {}
N 0 -1870 -60 -1870 {}
N -60 -1870 -60 -1650 {}
N -60 -1650 0 -1650 {}
N 0 -1590 130 -1590 {}
N 130 -1650 260 -1650 {}
N 260 -1590 390 -1590 {}
N 390 -1650 520 -1650 {}
N 520 -1590 650 -1590 {}
N 650 -1650 780 -1650 {}
N 780 -1590 910 -1590 {}
N 910 -1650 1040 -1650 {}
N 1040 -1590 1170 -1590 {}
N 1170 -1650 1300 -1650 {}
N 1300 -1590 1430 -1590 {}
N 1430 -1650 1560 -1650 {}
N 1560 -1590 1690 -1590 {}
N 1690 -1650 1820 -1650 {}
N 1820 -1590 1950 -1590 {}
N 1950 -1650 2010 -1650 {}
N 2010 -1650 2010 -1430 {}
N 2010 -1430 1950 -1430 {}
N 1950 -1370 1820 -1370 {}
N 1820 -1430 1690 -1430 {}
N 1690 -1370 1560 -1370 {}
N 1560 -1430 1430 -1430 {}
N 1430 -1370 1300 -1370 {}
N 1300 -1430 1170 -1430 {}
N 1170 -1370 1040 -1370 {}
N 1040 -1430 910 -1430 {}
N 910 -1370 780 -1370 {}
N 780 -1430 650 -1430 {}
N 650 -1370 520 -1370 {}
N 520 -1430 390 -1430 {}
N 390 -1370 260 -1370 {}
N 260 -1430 130 -1430 {}
N 130 -1370 0 -1370 {}
N 0 -1430 -60 -1430 {}
N -60 -1430 -60 -1210 {}
N -60 -1210 0 -1210 {}
N 0 -1150 130 -1150 {}
N 130 -1210 260 -1210 {}
N 260 -1150 390 -1150 {}
N 390 -1210 520 -1210 {}
N 520 -1150 650 -1150 {}
N 650 -1210 780 -1210 {}
N 780 -1150 910 -1150 {}
N 910 -1210 1040 -1210 {}
N 1040 -1150 1170 -1150 {}
N 1170 -1210 1300 -1210 {}
N 1300 -1150 1430 -1150 {}
N 1430 -1210 1560 -1210 {}
N 1560 -1150 1690 -1150 {}
N 1690 -1210 1820 -1210 {}
N 1820 -1150 1950 -1150 {}
N 1950 -1210 2010 -1210 {}
N 2010 -1210 2010 -990 {}
N 2010 -990 1950 -990 {}
N 1950 -930 1820 -930 {}
N 1820 -990 1690 -990 {}
N 1690 -930 1560 -930 {}
N 1560 -990 1430 -990 {}
N 1430 -930 1300 -930 {}
N 1300 -990 1170 -990 {}
N 1170 -930 1040 -930 {}
N 1040 -990 910 -990 {}
N 910 -930 780 -930 {}
N 780 -990 650 -990 {}
N 650 -930 520 -930 {}
T {trim segments of the same unit directly above TAP, binary: bit 0 four units in parallel (0.25 unit, a step of 0.155 % of the trip),} 0 -720 0 0 0.3 0.3 {}
T {bit 1 two in parallel, bit 2 one, bit 3 two in series, bit 4 (sign) four in series, 16 steps} 0 -690 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 -600 0 0 {name=RT4_1 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l3 lab=trim_top}
C {lab_pin.sym} 0 -570 0 1 {name=l4 lab=t4_1}
C {sg13g2_pr/rhigh.sym} 80 -600 0 0 {name=RT4_2 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -630 0 0 {name=l5 lab=t4_1}
C {lab_pin.sym} 80 -570 0 1 {name=l6 lab=t4_2}
C {sg13g2_pr/rhigh.sym} 160 -600 0 0 {name=RT4_3 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -630 0 0 {name=l7 lab=t4_2}
C {lab_pin.sym} 160 -570 0 1 {name=l8 lab=t4_3}
C {sg13g2_pr/rhigh.sym} 240 -600 0 0 {name=RT4_4 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -630 0 0 {name=l9 lab=t4_3}
C {lab_pin.sym} 240 -570 0 1 {name=l10 lab=s4}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -600 0 0 {name=MS4 l=0.45u w=56u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -630 0 1 {name=l11 lab=trim_top}
C {lab_pin.sym} 380 -570 0 1 {name=l12 lab=s4}
C {lab_pin.sym} 340 -600 0 0 {name=l13 lab=g4}
C {lab_pin.sym} 380 -600 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/rhigh.sym} 520 -600 0 0 {name=RT3_1 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -630 0 0 {name=l15 lab=s4}
C {lab_pin.sym} 520 -570 0 1 {name=l16 lab=t3_1}
C {sg13g2_pr/rhigh.sym} 600 -600 0 0 {name=RT3_2 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -630 0 0 {name=l17 lab=t3_1}
C {lab_pin.sym} 600 -570 0 1 {name=l18 lab=s3}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -600 0 0 {name=MS3 l=0.45u w=56u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -630 0 1 {name=l19 lab=s4}
C {lab_pin.sym} 740 -570 0 1 {name=l20 lab=s3}
C {lab_pin.sym} 700 -600 0 0 {name=l21 lab=g3}
C {lab_pin.sym} 740 -600 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/rhigh.sym} 880 -600 0 0 {name=RT2_1 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -630 0 0 {name=l23 lab=s3}
C {lab_pin.sym} 880 -570 0 1 {name=l24 lab=s2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -600 0 0 {name=MS2 l=0.45u w=56u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l25 lab=s3}
C {lab_pin.sym} 1020 -570 0 1 {name=l26 lab=s2}
C {lab_pin.sym} 980 -600 0 0 {name=l27 lab=g2}
C {lab_pin.sym} 1020 -600 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1160 -600 0 0 {name=RT1_1 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -630 0 0 {name=l29 lab=s2}
C {lab_pin.sym} 1160 -570 0 1 {name=l30 lab=s1}
C {sg13g2_pr/rhigh.sym} 1240 -600 0 0 {name=RT1_2 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -630 0 0 {name=l31 lab=s2}
C {lab_pin.sym} 1240 -570 0 1 {name=l32 lab=s1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -600 0 0 {name=MS1 l=0.45u w=56u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -630 0 1 {name=l33 lab=s2}
C {lab_pin.sym} 1380 -570 0 1 {name=l34 lab=s1}
C {lab_pin.sym} 1340 -600 0 0 {name=l35 lab=g1}
C {lab_pin.sym} 1380 -600 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1520 -600 0 0 {name=RT0_1 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -630 0 0 {name=l37 lab=s1}
C {lab_pin.sym} 1520 -570 0 1 {name=l38 lab=TAP}
C {sg13g2_pr/rhigh.sym} 1600 -600 0 0 {name=RT0_2 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -630 0 0 {name=l39 lab=s1}
C {lab_pin.sym} 1600 -570 0 1 {name=l40 lab=TAP}
C {sg13g2_pr/rhigh.sym} 1680 -600 0 0 {name=RT0_3 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -630 0 0 {name=l41 lab=s1}
C {lab_pin.sym} 1680 -570 0 1 {name=l42 lab=TAP}
C {sg13g2_pr/rhigh.sym} 1760 -600 0 0 {name=RT0_4 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -630 0 0 {name=l43 lab=s1}
C {lab_pin.sym} 1760 -570 0 1 {name=l44 lab=TAP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -600 0 0 {name=MS0 l=0.45u w=56u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -630 0 1 {name=l45 lab=s1}
C {lab_pin.sym} 1900 -570 0 1 {name=l46 lab=TAP}
C {lab_pin.sym} 1860 -600 0 0 {name=l47 lab=g0}
C {lab_pin.sym} 1900 -600 0 1 {name=l48 lab=VSS}
T {switches across the segments: sg13_hv NMOS w=56u l=0.45u, eight fingers, 49 Ohm at ff_hot with VDD at 2.9 V and the source at 0.75 V,} 0 -520 0 0 0.3 0.3 {}
T {under a tenth of the 545 Ohm step there (32 Ohm at tt); each gate sits at VDD or VSS} 0 -490 0 0 0.3 0.3 {}
T {gate drive: bits 0 to 3 inverted, so a bit at 1 opens its switch and adds its segment; bit 4 buffered, so at 1 it shorts its} 0 -340 0 0 0.3 0.3 {}
T {16 steps: the trip rises one step for each code step from -16 to +15, with 00000 the untrimmed nominal} 0 -310 0 0 0.3 0.3 {}
T {the last stage of each driver is w=0.5u l=20u: 0.4 to 0.6 MOhm on the gate, so above a few MHz each gate follows its channel} 0 -280 0 0 0.3 0.3 {}
T {and the switch's gate capacitance does not load TAP} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MP0 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=MN0 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l50 lab=VDD}
N 20 -120 20 -80 {}
C {lab_pin.sym} 20 -100 0 1 {name=l51 lab=g0}
C {lab_pin.sym} 20 -20 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l53 lab=VSS}
N -20 -150 -20 -50 {}
C {lab_pin.sym} -20 -100 0 0 {name=l54 lab=TRIM0}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -150 0 0 {name=MP1 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -50 0 0 {name=MN1 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 220 -150 0 1 {name=l56 lab=VDD}
N 220 -120 220 -80 {}
C {lab_pin.sym} 220 -100 0 1 {name=l57 lab=g1}
C {lab_pin.sym} 220 -20 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 220 -50 0 1 {name=l59 lab=VSS}
N 180 -150 180 -50 {}
C {lab_pin.sym} 180 -100 0 0 {name=l60 lab=TRIM1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -150 0 0 {name=MP2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -50 0 0 {name=MN2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 420 -150 0 1 {name=l62 lab=VDD}
N 420 -120 420 -80 {}
C {lab_pin.sym} 420 -100 0 1 {name=l63 lab=g2}
C {lab_pin.sym} 420 -20 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 420 -50 0 1 {name=l65 lab=VSS}
N 380 -150 380 -50 {}
C {lab_pin.sym} 380 -100 0 0 {name=l66 lab=TRIM2}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=MP3 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -50 0 0 {name=MN3 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 620 -150 0 1 {name=l68 lab=VDD}
N 620 -120 620 -80 {}
C {lab_pin.sym} 620 -100 0 1 {name=l69 lab=g3}
C {lab_pin.sym} 620 -20 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 620 -50 0 1 {name=l71 lab=VSS}
N 580 -150 580 -50 {}
C {lab_pin.sym} 580 -100 0 0 {name=l72 lab=TRIM3}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -150 0 0 {name=MP4 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -50 0 0 {name=MN4 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 820 -150 0 1 {name=l74 lab=VDD}
N 820 -120 820 -80 {}
C {lab_pin.sym} 820 -100 0 1 {name=l75 lab=g4}
C {lab_pin.sym} 820 -20 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 820 -50 0 1 {name=l77 lab=VSS}
N 780 -150 780 -50 {}
C {lab_pin.sym} 780 -100 0 0 {name=l78 lab=trim4_n}
T {sign bit's first inverter, small} 1060 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -150 0 0 {name=MP5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -50 0 0 {name=MN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1120 -150 0 1 {name=l80 lab=VDD}
N 1120 -120 1120 -80 {}
C {lab_pin.sym} 1120 -100 0 1 {name=l81 lab=trim4_n}
C {lab_pin.sym} 1120 -20 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1120 -50 0 1 {name=l83 lab=VSS}
N 1080 -150 1080 -50 {}
C {lab_pin.sym} 1080 -100 0 0 {name=l84 lab=TRIM4}
T {weak pull-downs: w=0.5u l=20u on VBN, 0.09 uA at tt with the pin at 3.3 V, so a floating TRIM pin reads 0} 0 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 210 0 0 {name=MD0 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l85 lab=TRIM0}
C {lab_pin.sym} 20 240 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 20 210 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} -20 210 0 0 {name=l88 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 210 0 0 {name=MD1 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 180 0 1 {name=l89 lab=TRIM1}
C {lab_pin.sym} 220 240 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 220 210 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 180 210 0 0 {name=l92 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 210 0 0 {name=MD2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 180 0 1 {name=l93 lab=TRIM2}
C {lab_pin.sym} 420 240 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 420 210 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 380 210 0 0 {name=l96 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 210 0 0 {name=MD3 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 180 0 1 {name=l97 lab=TRIM3}
C {lab_pin.sym} 620 240 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 620 210 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 580 210 0 0 {name=l100 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 210 0 0 {name=MD4 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 180 0 1 {name=l101 lab=TRIM4}
C {lab_pin.sym} 820 240 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 820 210 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 780 210 0 0 {name=l104 lab=VBN}
T {R_B, 33 units, 120k below TAP; with R_H the 0.2066 ratio at code 0 while M_H is off} 0 380 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 460 0 0 {name=RB1 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 130 460 2 1 {name=RB2 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 260 460 0 0 {name=RB3 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 390 460 2 1 {name=RB4 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 460 0 0 {name=RB5 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 650 460 2 1 {name=RB6 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 780 460 0 0 {name=RB7 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 910 460 2 1 {name=RB8 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 460 0 0 {name=RB9 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1170 460 2 1 {name=RB10 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 460 0 0 {name=RB11 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1430 460 2 1 {name=RB12 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 460 0 0 {name=RB13 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1690 460 2 1 {name=RB14 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1820 460 0 0 {name=RB15 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1950 460 2 1 {name=RB16 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2080 460 0 0 {name=RB17 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2080 680 2 1 {name=RB18 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1950 680 0 0 {name=RB19 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1820 680 2 1 {name=RB20 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1690 680 0 0 {name=RB21 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 680 2 1 {name=RB22 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1430 680 0 0 {name=RB23 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 680 2 1 {name=RB24 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1170 680 0 0 {name=RB25 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 680 2 1 {name=RB26 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 910 680 0 0 {name=RB27 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 780 680 2 1 {name=RB28 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 650 680 0 0 {name=RB29 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 680 2 1 {name=RB30 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 390 680 0 0 {name=RB31 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 260 680 2 1 {name=RB32 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 130 680 0 0 {name=RB33 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 430 0 0 {name=l105 lab=TAP}
C {lab_pin.sym} 130 710 0 1 {name=l106 lab=NH}
N 0 490 130 490 {}
N 130 430 260 430 {}
N 260 490 390 490 {}
N 390 430 520 430 {}
N 520 490 650 490 {}
N 650 430 780 430 {}
N 780 490 910 490 {}
N 910 430 1040 430 {}
N 1040 490 1170 490 {}
N 1170 430 1300 430 {}
N 1300 490 1430 490 {}
N 1430 430 1560 430 {}
N 1560 490 1690 490 {}
N 1690 430 1820 430 {}
N 1820 490 1950 490 {}
N 1950 430 2080 430 {}
N 2080 490 2140 490 {}
N 2140 490 2140 710 {}
N 2140 710 2080 710 {}
N 2080 650 1950 650 {}
N 1950 710 1820 710 {}
N 1820 650 1690 650 {}
N 1690 710 1560 710 {}
N 1560 650 1430 650 {}
N 1430 710 1300 710 {}
N 1300 650 1170 650 {}
N 1170 710 1040 710 {}
N 1040 650 910 650 {}
N 910 710 780 710 {}
N 780 650 650 650 {}
N 650 710 520 710 {}
N 520 650 390 650 {}
N 390 710 260 710 {}
N 260 650 130 650 {}
T {R_H, three units in parallel (1.21k at tt): 23 mV of hysteresis at the pin, 30 mV in all with the preamp and comparator} 0 940 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=RH1 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l107 lab=NH}
C {lab_pin.sym} 0 1030 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/rhigh.sym} 80 1000 0 0 {name=RH2 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 970 0 0 {name=l109 lab=NH}
C {lab_pin.sym} 80 1030 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/rhigh.sym} 160 1000 0 0 {name=RH3 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 970 0 0 {name=l111 lab=NH}
C {lab_pin.sym} 160 1030 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MH l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l113 lab=NH}
C {lab_pin.sym} 420 1030 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 380 1000 0 0 {name=l115 lab=BOR}
C {lab_pin.sym} 420 1000 0 1 {name=l116 lab=VSS}
T {M_H, w=80u l=0.45u, eight fingers: 24 Ohm at ff_hot, 3 % of R_H there} 480 1040 0 0 0.2 0.2 {}
T {C_T, 36.5 um square, 2.0 pF, bottom plate on VMON} 2300 -2640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -2500 0 0 {name=CT model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -2530 0 0 {name=l117 lab=TAP}
C {lab_pin.sym} 2300 -2470 0 0 {name=l118 lab=VMON}
T {C_B, 64.3 um square, bottom plate on VSS: the tap overcompensated to 107.0 % of the DC ratio at code 0 and tt on the extracted divider_io, because the switch gates sag the transfer near 0.6 MHz and the step row at ss_cold needs the margin (tap_io and step_io benches, Design failures)} 2300 -2380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -2250 0 0 {name=CB model=cap_cmim w=64.3e-6 l=64.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -2280 0 0 {name=l119 lab=TAP}
C {lab_pin.sym} 2300 -2220 0 0 {name=l120 lab=VSS}
T {C_K, 2.6 um square, about 10 fF: KICK moves TAP by the resistive hysteresis step, 3.6 mV (17 mV at the pin)} 2300 -2130 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -2000 0 0 {name=CK model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -2030 0 0 {name=l121 lab=TAP}
C {lab_pin.sym} 2300 -1970 0 0 {name=l122 lab=kick_rc}
T {R_K, 200k as in the core divider} 2300 -1880 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2300 -1750 0 0 {name=RK w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -1780 0 0 {name=l123 lab=kick_rc}
C {lab_pin.sym} 2300 -1720 0 0 {name=l124 lab=KICK}
