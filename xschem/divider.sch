v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R_T, 29 units, 109k with the upper ladder: TAP4 at 6/11 of VMON, 0.600 V at 1.10 V} 0 -1240 0 0 0.3 0.3 {}
T {one rhigh unit everywhere (w=3u l=7.7u, 3.64k), so every leg tracks} 0 -1210 0 0 0.3 0.3 {}
T {trim ladder, four units in parallel a step, 7.5 mV at the pin} 0 -660 0 0 0.3 0.3 {}
T {R_B, 33 units, 124k with the lower ladder, 131k with R_H: the 6/11 ratio with M_H off} 0 280 0 0 0.3 0.3 {}
T {R_H, two units, 29 mV hysteresis} -280 660 0 1 0.3 0.3 {}
T {M_H, 10u wide, 120 to 170 Ohm on: 2 % of R_H, under 1 mV on the rising trip} -550 940 0 1 0.3 0.3 {}
T {C_T, near 4 pF, bottom plate on VMON: the tap's other loads (0.3 to 0.5 pF) stay a small, tracked share} 2540 -760 0 0 0.3 0.3 {}
T {C_B, bottom plate on VSS: R_T C_T = (R_B + R_H)(C_B + C_in + C_wire), set on the tap bench to 100 % at 100 MHz (tt)
with the extracted divider (tap and ladder wiring, MIM fringe) and the 30 fF tap line estimate} 2480 10 0 1 0.3 0.3 {}
T {C_K, 34 fF, moves the tap by the hysteresis step} 2940 -80 0 0 0.3 0.3 {}
T {R_K, 200k, gives the kick loop a 7 ns pole} 2940 80 0 0 0.3 0.3 {}
N 0 -970 0 -950 {lab=#net1}
N 0 -950 130 -950 {lab=#net1}
N 130 -970 130 -950 {lab=#net1}
N 130 -1050 130 -1030 {lab=#net2}
N 130 -1050 260 -1050 {lab=#net2}
N 260 -1050 260 -1030 {lab=#net2}
N 260 -970 260 -950 {lab=#net3}
N 260 -950 390 -950 {lab=#net3}
N 390 -970 390 -950 {lab=#net3}
N 390 -1050 390 -1030 {lab=#net4}
N 390 -1050 520 -1050 {lab=#net4}
N 520 -1050 520 -1030 {lab=#net4}
N 520 -970 520 -950 {lab=#net5}
N 520 -950 650 -950 {lab=#net5}
N 650 -970 650 -950 {lab=#net5}
N 650 -1050 650 -1030 {lab=#net6}
N 650 -1050 780 -1050 {lab=#net6}
N 780 -1050 780 -1030 {lab=#net6}
N 780 -970 780 -950 {lab=#net7}
N 780 -950 910 -950 {lab=#net7}
N 910 -970 910 -950 {lab=#net7}
N 910 -1050 910 -1030 {lab=#net8}
N 910 -1050 1040 -1050 {lab=#net8}
N 1040 -1050 1040 -1030 {lab=#net8}
N 1040 -970 1040 -950 {lab=#net9}
N 1040 -950 1170 -950 {lab=#net9}
N 1170 -970 1170 -950 {lab=#net9}
N 1170 -1050 1170 -1030 {lab=#net10}
N 1170 -1050 1300 -1050 {lab=#net10}
N 1300 -1050 1300 -1030 {lab=#net10}
N 1300 -970 1300 -950 {lab=#net11}
N 1300 -950 1430 -950 {lab=#net11}
N 1430 -970 1430 -950 {lab=#net11}
N 1430 -1050 1430 -1030 {lab=#net12}
N 1430 -1050 1560 -1050 {lab=#net12}
N 1560 -1050 1560 -1030 {lab=#net12}
N 1560 -970 1560 -950 {lab=#net13}
N 1560 -950 1690 -950 {lab=#net13}
N 1690 -970 1690 -950 {lab=#net13}
N 1690 -1050 1690 -1030 {lab=#net14}
N 1690 -1050 1820 -1050 {lab=#net14}
N 1820 -1050 1820 -1030 {lab=#net14}
N 1820 -750 1820 -730 {lab=#net15}
N 1690 -730 1820 -730 {lab=#net15}
N 1690 -750 1690 -730 {lab=#net15}
N 1690 -830 1690 -810 {lab=#net16}
N 1560 -830 1690 -830 {lab=#net16}
N 1560 -830 1560 -810 {lab=#net16}
N 1560 -750 1560 -730 {lab=#net17}
N 1430 -730 1560 -730 {lab=#net17}
N 1430 -750 1430 -730 {lab=#net17}
N 1430 -830 1430 -810 {lab=#net18}
N 1300 -830 1430 -830 {lab=#net18}
N 1300 -830 1300 -810 {lab=#net18}
N 1300 -750 1300 -730 {lab=#net19}
N 1170 -730 1300 -730 {lab=#net19}
N 1170 -750 1170 -730 {lab=#net19}
N 1170 -830 1170 -810 {lab=#net20}
N 1040 -830 1170 -830 {lab=#net20}
N 1040 -830 1040 -810 {lab=#net20}
N 1040 -750 1040 -730 {lab=#net21}
N 910 -730 1040 -730 {lab=#net21}
N 910 -750 910 -730 {lab=#net21}
N 910 -830 910 -810 {lab=#net22}
N 780 -830 910 -830 {lab=#net22}
N 780 -830 780 -810 {lab=#net22}
N 780 -750 780 -730 {lab=#net23}
N 650 -730 780 -730 {lab=#net23}
N 650 -750 650 -730 {lab=#net23}
N 650 -830 650 -810 {lab=#net24}
N 520 -830 650 -830 {lab=#net24}
N 520 -830 520 -810 {lab=#net24}
N 520 -750 520 -730 {lab=#net25}
N 390 -730 520 -730 {lab=#net25}
N 390 -750 390 -730 {lab=#net25}
N 390 -830 390 -810 {lab=#net26}
N 260 -830 390 -830 {lab=#net26}
N 260 -830 260 -810 {lab=#net26}
N 260 -750 260 -730 {lab=#net27}
N 130 -730 260 -730 {lab=#net27}
N 130 -750 130 -730 {lab=#net27}
N 1820 -970 1820 -810 {lab=#net28}
N -200 -1100 -120 -1100 {lab=VMON}
N -120 -1100 0 -1100 {lab=VMON}
N 0 -1100 0 -1030 {lab=VMON}
N 130 -830 130 -810 {lab=TAP0}
N -80 -830 130 -830 {lab=TAP0}
N -80 -830 -80 -560 {lab=TAP0}
N -80 -560 0 -560 {lab=TAP0}
N 0 -560 0 -540 {lab=TAP0}
N 0 -480 0 -460 {lab=TAP1}
N 120 -560 120 -540 {lab=TAP0}
N 120 -480 120 -460 {lab=TAP1}
N 240 -560 240 -540 {lab=TAP0}
N 240 -480 240 -460 {lab=TAP1}
N 360 -560 360 -540 {lab=TAP0}
N 360 -480 360 -460 {lab=TAP1}
N 0 -460 0 -440 {lab=TAP1}
N 0 -380 0 -360 {lab=TAP2}
N 120 -460 120 -440 {lab=TAP1}
N 120 -380 120 -360 {lab=TAP2}
N 240 -460 240 -440 {lab=TAP1}
N 240 -380 240 -360 {lab=TAP2}
N 360 -460 360 -440 {lab=TAP1}
N 360 -380 360 -360 {lab=TAP2}
N 0 -360 0 -340 {lab=TAP2}
N 0 -280 0 -260 {lab=TAP3}
N 120 -360 120 -340 {lab=TAP2}
N 120 -280 120 -260 {lab=TAP3}
N 240 -360 240 -340 {lab=TAP2}
N 240 -280 240 -260 {lab=TAP3}
N 360 -360 360 -340 {lab=TAP2}
N 360 -280 360 -260 {lab=TAP3}
N 0 -260 0 -240 {lab=TAP3}
N 0 -180 0 -160 {lab=TAP4}
N 120 -260 120 -240 {lab=TAP3}
N 120 -180 120 -160 {lab=TAP4}
N 240 -260 240 -240 {lab=TAP3}
N 240 -180 240 -160 {lab=TAP4}
N 360 -260 360 -240 {lab=TAP3}
N 360 -180 360 -160 {lab=TAP4}
N 0 -160 0 -140 {lab=TAP4}
N 0 -80 0 -60 {lab=TAP5}
N 120 -160 120 -140 {lab=TAP4}
N 120 -80 120 -60 {lab=TAP5}
N 240 -160 240 -140 {lab=TAP4}
N 240 -80 240 -60 {lab=TAP5}
N 360 -160 360 -140 {lab=TAP4}
N 360 -80 360 -60 {lab=TAP5}
N 0 -60 0 -40 {lab=TAP5}
N 0 20 0 40 {lab=TAP6}
N 120 -60 120 -40 {lab=TAP5}
N 120 20 120 40 {lab=TAP6}
N 240 -60 240 -40 {lab=TAP5}
N 240 20 240 40 {lab=TAP6}
N 360 -60 360 -40 {lab=TAP5}
N 360 20 360 40 {lab=TAP6}
N 0 40 0 60 {lab=TAP6}
N 0 120 0 140 {lab=TAP7}
N 120 40 120 60 {lab=TAP6}
N 120 120 120 140 {lab=TAP7}
N 240 40 240 60 {lab=TAP6}
N 240 120 240 140 {lab=TAP7}
N 360 40 360 60 {lab=TAP6}
N 360 120 360 140 {lab=TAP7}
N 0 140 0 160 {lab=TAP7}
N 0 220 0 240 {lab=TAP8}
N 120 140 120 160 {lab=TAP7}
N 120 220 120 240 {lab=TAP8}
N 240 140 240 160 {lab=TAP7}
N 240 220 240 240 {lab=TAP8}
N 360 140 360 160 {lab=TAP7}
N 360 220 360 240 {lab=TAP8}
N 0 -560 120 -560 {lab=TAP0}
N 120 -560 240 -560 {lab=TAP0}
N 240 -560 360 -560 {lab=TAP0}
N 360 -560 600 -560 {lab=TAP0}
N 0 -460 120 -460 {lab=TAP1}
N 120 -460 240 -460 {lab=TAP1}
N 240 -460 360 -460 {lab=TAP1}
N 360 -460 600 -460 {lab=TAP1}
N 0 -360 120 -360 {lab=TAP2}
N 120 -360 240 -360 {lab=TAP2}
N 240 -360 360 -360 {lab=TAP2}
N 360 -360 600 -360 {lab=TAP2}
N 0 -260 120 -260 {lab=TAP3}
N 120 -260 240 -260 {lab=TAP3}
N 240 -260 360 -260 {lab=TAP3}
N 360 -260 600 -260 {lab=TAP3}
N 0 -160 120 -160 {lab=TAP4}
N 120 -160 240 -160 {lab=TAP4}
N 240 -160 360 -160 {lab=TAP4}
N 360 -160 600 -160 {lab=TAP4}
N 0 -60 120 -60 {lab=TAP5}
N 120 -60 240 -60 {lab=TAP5}
N 240 -60 360 -60 {lab=TAP5}
N 360 -60 600 -60 {lab=TAP5}
N 0 40 120 40 {lab=TAP6}
N 120 40 240 40 {lab=TAP6}
N 240 40 360 40 {lab=TAP6}
N 360 40 600 40 {lab=TAP6}
N 0 140 120 140 {lab=TAP7}
N 120 140 240 140 {lab=TAP7}
N 240 140 360 140 {lab=TAP7}
N 360 140 600 140 {lab=TAP7}
N 0 240 120 240 {lab=TAP8}
N 120 240 240 240 {lab=TAP8}
N 240 240 360 240 {lab=TAP8}
N 360 240 600 240 {lab=TAP8}
N 0 450 0 470 {lab=#net29}
N 0 470 130 470 {lab=#net29}
N 130 450 130 470 {lab=#net29}
N 130 370 130 390 {lab=#net30}
N 130 370 260 370 {lab=#net30}
N 260 370 260 390 {lab=#net30}
N 260 450 260 470 {lab=#net31}
N 260 470 390 470 {lab=#net31}
N 390 450 390 470 {lab=#net31}
N 390 370 390 390 {lab=#net32}
N 390 370 520 370 {lab=#net32}
N 520 370 520 390 {lab=#net32}
N 520 450 520 470 {lab=#net33}
N 520 470 650 470 {lab=#net33}
N 650 450 650 470 {lab=#net33}
N 650 370 650 390 {lab=#net34}
N 650 370 780 370 {lab=#net34}
N 780 370 780 390 {lab=#net34}
N 780 450 780 470 {lab=#net35}
N 780 470 910 470 {lab=#net35}
N 910 450 910 470 {lab=#net35}
N 910 370 910 390 {lab=#net36}
N 910 370 1040 370 {lab=#net36}
N 1040 370 1040 390 {lab=#net36}
N 1040 450 1040 470 {lab=#net37}
N 1040 470 1170 470 {lab=#net37}
N 1170 450 1170 470 {lab=#net37}
N 1170 370 1170 390 {lab=#net38}
N 1170 370 1300 370 {lab=#net38}
N 1300 370 1300 390 {lab=#net38}
N 1300 450 1300 470 {lab=#net39}
N 1300 470 1430 470 {lab=#net39}
N 1430 450 1430 470 {lab=#net39}
N 1430 370 1430 390 {lab=#net40}
N 1430 370 1560 370 {lab=#net40}
N 1560 370 1560 390 {lab=#net40}
N 1560 450 1560 470 {lab=#net41}
N 1560 470 1690 470 {lab=#net41}
N 1690 450 1690 470 {lab=#net41}
N 1690 370 1690 390 {lab=#net42}
N 1690 370 1820 370 {lab=#net42}
N 1820 370 1820 390 {lab=#net42}
N 1820 450 1820 470 {lab=#net43}
N 1820 470 1950 470 {lab=#net43}
N 1950 450 1950 470 {lab=#net43}
N 1950 370 1950 390 {lab=#net44}
N 1950 370 2080 370 {lab=#net44}
N 2080 370 2080 390 {lab=#net44}
N 2080 670 2080 690 {lab=#net45}
N 1950 690 2080 690 {lab=#net45}
N 1950 670 1950 690 {lab=#net45}
N 1950 590 1950 610 {lab=#net46}
N 1820 590 1950 590 {lab=#net46}
N 1820 590 1820 610 {lab=#net46}
N 1820 670 1820 690 {lab=#net47}
N 1690 690 1820 690 {lab=#net47}
N 1690 670 1690 690 {lab=#net47}
N 1690 590 1690 610 {lab=#net48}
N 1560 590 1690 590 {lab=#net48}
N 1560 590 1560 610 {lab=#net48}
N 1560 670 1560 690 {lab=#net49}
N 1430 690 1560 690 {lab=#net49}
N 1430 670 1430 690 {lab=#net49}
N 1430 590 1430 610 {lab=#net50}
N 1300 590 1430 590 {lab=#net50}
N 1300 590 1300 610 {lab=#net50}
N 1300 670 1300 690 {lab=#net51}
N 1170 690 1300 690 {lab=#net51}
N 1170 670 1170 690 {lab=#net51}
N 1170 590 1170 610 {lab=#net52}
N 1040 590 1170 590 {lab=#net52}
N 1040 590 1040 610 {lab=#net52}
N 1040 670 1040 690 {lab=#net53}
N 910 690 1040 690 {lab=#net53}
N 910 670 910 690 {lab=#net53}
N 910 590 910 610 {lab=#net54}
N 780 590 910 590 {lab=#net54}
N 780 590 780 610 {lab=#net54}
N 780 670 780 690 {lab=#net55}
N 650 690 780 690 {lab=#net55}
N 650 670 650 690 {lab=#net55}
N 650 590 650 610 {lab=#net56}
N 520 590 650 590 {lab=#net56}
N 520 590 520 610 {lab=#net56}
N 520 670 520 690 {lab=#net57}
N 390 690 520 690 {lab=#net57}
N 390 670 390 690 {lab=#net57}
N 390 590 390 610 {lab=#net58}
N 260 590 390 590 {lab=#net58}
N 260 590 260 610 {lab=#net58}
N 260 670 260 690 {lab=#net59}
N 130 690 260 690 {lab=#net59}
N 130 670 130 690 {lab=#net59}
N -80 240 0 240 {lab=TAP8}
N -80 240 -80 350 {lab=TAP8}
N -80 350 0 350 {lab=TAP8}
N 0 350 0 390 {lab=TAP8}
N 2080 450 2080 610 {lab=#net60}
N 130 590 130 610 {lab=NH}
N -240 590 130 590 {lab=NH}
N -240 590 -240 710 {lab=NH}
N -240 710 -240 740 {lab=NH}
N -240 800 -240 820 {lab=hold}
N -240 820 -240 840 {lab=hold}
N -240 900 -240 1000 {lab=VSS}
N -520 710 -380 710 {lab=NH}
N -380 710 -240 710 {lab=NH}
N -520 710 -520 840 {lab=NH}
N -520 900 -520 1000 {lab=VSS}
N -480 870 -390 870 {lab=BOR}
N 0 -1100 2500 -1100 {lab=VMON}
N 2500 -1100 2500 -730 {lab=VMON}
N 2500 -670 2500 -160 {lab=TAP4}
N 600 -160 2500 -160 {lab=TAP4}
N 2500 -160 2650 -160 {lab=TAP4}
N 2650 -160 2900 -160 {lab=TAP4}
N 2500 -160 2500 -90 {lab=TAP4}
N 2500 -30 2500 1000 {lab=VSS}
N 2900 -160 2900 -90 {lab=TAP4}
N 2900 -30 2900 20 {lab=kick_rc}
N 2900 20 2900 70 {lab=kick_rc}
N 2900 130 3060 130 {lab=KICK}
N -640 1000 -520 1000 {lab=VSS}
N -520 1000 -240 1000 {lab=VSS}
N -240 1000 2500 1000 {lab=VSS}
C {ipin.sym} -200 -1100 0 0 {name=p1 lab=VMON}
C {opin.sym} 600 -560 0 0 {name=p2 lab=TAP0}
C {opin.sym} 600 -460 0 0 {name=p3 lab=TAP1}
C {opin.sym} 600 -360 0 0 {name=p4 lab=TAP2}
C {opin.sym} 600 -260 0 0 {name=p5 lab=TAP3}
C {opin.sym} 600 -160 0 0 {name=p6 lab=TAP4}
C {opin.sym} 600 -60 0 0 {name=p7 lab=TAP5}
C {opin.sym} 600 40 0 0 {name=p8 lab=TAP6}
C {opin.sym} 600 140 0 0 {name=p9 lab=TAP7}
C {opin.sym} 600 240 0 0 {name=p10 lab=TAP8}
C {ipin.sym} -390 870 0 1 {name=p11 lab=BOR}
C {ipin.sym} 3060 130 0 1 {name=p12 lab=KICK}
C {iopin.sym} -640 1000 0 1 {name=p13 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 -1000 0 0 {name=RT1 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 130 -1000 2 1 {name=RT2 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 260 -1000 0 0 {name=RT3 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 390 -1000 2 1 {name=RT4 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 -1000 0 0 {name=RT5 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 650 -1000 2 1 {name=RT6 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 780 -1000 0 0 {name=RT7 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 910 -1000 2 1 {name=RT8 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 -1000 0 0 {name=RT9 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1170 -1000 2 1 {name=RT10 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 -1000 0 0 {name=RT11 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1430 -1000 2 1 {name=RT12 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 -1000 0 0 {name=RT13 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1690 -1000 2 1 {name=RT14 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1820 -1000 0 0 {name=RT15 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1820 -780 0 0 {name=RT16 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1690 -780 2 1 {name=RT17 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 -780 0 0 {name=RT18 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1430 -780 2 1 {name=RT19 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 -780 0 0 {name=RT20 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1170 -780 2 1 {name=RT21 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 -780 0 0 {name=RT22 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 910 -780 2 1 {name=RT23 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 780 -780 0 0 {name=RT24 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 650 -780 2 1 {name=RT25 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 -780 0 0 {name=RT26 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 390 -780 2 1 {name=RT27 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 260 -780 0 0 {name=RT28 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 130 -780 2 1 {name=RT29 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 -510 0 0 {name=RL1 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 120 -510 0 0 {name=RL2 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 240 -510 0 0 {name=RL3 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 360 -510 0 0 {name=RL4 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 -410 0 0 {name=RL5 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 120 -410 0 0 {name=RL6 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 240 -410 0 0 {name=RL7 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 360 -410 0 0 {name=RL8 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 -310 0 0 {name=RL9 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 120 -310 0 0 {name=RL10 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 240 -310 0 0 {name=RL11 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 360 -310 0 0 {name=RL12 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 -210 0 0 {name=RL13 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 120 -210 0 0 {name=RL14 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 240 -210 0 0 {name=RL15 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 360 -210 0 0 {name=RL16 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 -110 0 0 {name=RL17 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 120 -110 0 0 {name=RL18 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 240 -110 0 0 {name=RL19 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 360 -110 0 0 {name=RL20 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 -10 0 0 {name=RL21 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 120 -10 0 0 {name=RL22 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 240 -10 0 0 {name=RL23 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 360 -10 0 0 {name=RL24 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 90 0 0 {name=RL25 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 120 90 0 0 {name=RL26 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 240 90 0 0 {name=RL27 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 360 90 0 0 {name=RL28 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 190 0 0 {name=RL29 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 120 190 0 0 {name=RL30 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 240 190 0 0 {name=RL31 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 360 190 0 0 {name=RL32 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 420 0 0 {name=RB1 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 130 420 2 1 {name=RB2 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 260 420 0 0 {name=RB3 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 390 420 2 1 {name=RB4 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 420 0 0 {name=RB5 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 650 420 2 1 {name=RB6 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 780 420 0 0 {name=RB7 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 910 420 2 1 {name=RB8 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 420 0 0 {name=RB9 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1170 420 2 1 {name=RB10 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 420 0 0 {name=RB11 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1430 420 2 1 {name=RB12 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 420 0 0 {name=RB13 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1690 420 2 1 {name=RB14 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1820 420 0 0 {name=RB15 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1950 420 2 1 {name=RB16 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2080 420 0 0 {name=RB17 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2080 640 0 0 {name=RB18 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1950 640 2 1 {name=RB19 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1820 640 0 0 {name=RB20 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1690 640 2 1 {name=RB21 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 640 0 0 {name=RB22 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1430 640 2 1 {name=RB23 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 640 0 0 {name=RB24 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1170 640 2 1 {name=RB25 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 640 0 0 {name=RB26 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 910 640 2 1 {name=RB27 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 780 640 0 0 {name=RB28 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 650 640 2 1 {name=RB29 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 640 0 0 {name=RB30 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 390 640 2 1 {name=RB31 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 260 640 0 0 {name=RB32 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 130 640 2 1 {name=RB33 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -240 770 0 0 {name=RH1 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -240 870 0 0 {name=RH2 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 870 0 1 {name=MH l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2500 -700 2 0 {name=CT model=cap_cmim w=51.5e-6 l=51.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2500 -60 0 0 {name=CB model=cap_cmim w=41.8e-6 l=41.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 -60 0 1 {name=CK model=cap_cmim w=4.72e-6 l=4.72e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2900 100 0 1 {name=RK w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} -240 820 0 0 {name=l1 lab=hold}
C {lab_pin.sym} -520 870 0 0 {name=l2 lab=VSS}
C {lab_wire.sym} -380 710 0 0 {name=l3 lab=NH}
C {lab_wire.sym} 2900 20 0 1 {name=l4 lab=kick_rc}
