v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=VMON}
C {opin.sym} -600 -360 0 0 {name=p2 lab=TAP0}
C {opin.sym} -600 -320 0 0 {name=p3 lab=TAP1}
C {opin.sym} -600 -280 0 0 {name=p4 lab=TAP2}
C {opin.sym} -600 -240 0 0 {name=p5 lab=TAP3}
C {opin.sym} -600 -200 0 0 {name=p6 lab=TAP4}
C {opin.sym} -600 -160 0 0 {name=p7 lab=TAP5}
C {opin.sym} -600 -120 0 0 {name=p8 lab=TAP6}
C {opin.sym} -600 -80 0 0 {name=p9 lab=TAP7}
C {opin.sym} -600 -40 0 0 {name=p10 lab=TAP8}
C {ipin.sym} -600 0 0 0 {name=p11 lab=BOR}
C {ipin.sym} -600 40 0 0 {name=p12 lab=KICK}
C {iopin.sym} -600 80 0 0 {name=p13 lab=VSS}
T {R_T, 29 units, 109k with the upper ladder} 0 -560 0 0 0.3 0.3 {}
T {one rhigh unit everywhere (w=3u l=7.7u, 3.64k), so every leg tracks} 0 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 -420 0 0 {name=RT1 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -450 0 1 {name=l1 lab=VMON}
C {lab_pin.sym} 0 -390 0 1 {name=l2 lab=upper1}
C {sg13g2_pr/rhigh.sym} 80 -420 0 0 {name=RT2 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -450 0 1 {name=l3 lab=upper1}
C {lab_pin.sym} 80 -390 0 1 {name=l4 lab=upper2}
C {sg13g2_pr/rhigh.sym} 160 -420 0 0 {name=RT3 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -450 0 1 {name=l5 lab=upper2}
C {lab_pin.sym} 160 -390 0 1 {name=l6 lab=upper3}
C {sg13g2_pr/rhigh.sym} 240 -420 0 0 {name=RT4 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -450 0 1 {name=l7 lab=upper3}
C {lab_pin.sym} 240 -390 0 1 {name=l8 lab=upper4}
C {sg13g2_pr/rhigh.sym} 320 -420 0 0 {name=RT5 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -450 0 1 {name=l9 lab=upper4}
C {lab_pin.sym} 320 -390 0 1 {name=l10 lab=upper5}
C {sg13g2_pr/rhigh.sym} 400 -420 0 0 {name=RT6 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -450 0 1 {name=l11 lab=upper5}
C {lab_pin.sym} 400 -390 0 1 {name=l12 lab=upper6}
C {sg13g2_pr/rhigh.sym} 480 -420 0 0 {name=RT7 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -450 0 1 {name=l13 lab=upper6}
C {lab_pin.sym} 480 -390 0 1 {name=l14 lab=upper7}
C {sg13g2_pr/rhigh.sym} 560 -420 0 0 {name=RT8 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -450 0 1 {name=l15 lab=upper7}
C {lab_pin.sym} 560 -390 0 1 {name=l16 lab=upper8}
C {sg13g2_pr/rhigh.sym} 640 -420 0 0 {name=RT9 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -450 0 1 {name=l17 lab=upper8}
C {lab_pin.sym} 640 -390 0 1 {name=l18 lab=upper9}
C {sg13g2_pr/rhigh.sym} 720 -420 0 0 {name=RT10 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -450 0 1 {name=l19 lab=upper9}
C {lab_pin.sym} 720 -390 0 1 {name=l20 lab=upper10}
C {sg13g2_pr/rhigh.sym} 800 -420 0 0 {name=RT11 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -450 0 1 {name=l21 lab=upper10}
C {lab_pin.sym} 800 -390 0 1 {name=l22 lab=upper11}
C {sg13g2_pr/rhigh.sym} 880 -420 0 0 {name=RT12 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -450 0 1 {name=l23 lab=upper11}
C {lab_pin.sym} 880 -390 0 1 {name=l24 lab=upper12}
C {sg13g2_pr/rhigh.sym} 960 -420 0 0 {name=RT13 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -450 0 1 {name=l25 lab=upper12}
C {lab_pin.sym} 960 -390 0 1 {name=l26 lab=upper13}
C {sg13g2_pr/rhigh.sym} 1040 -420 0 0 {name=RT14 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -450 0 1 {name=l27 lab=upper13}
C {lab_pin.sym} 1040 -390 0 1 {name=l28 lab=upper14}
C {sg13g2_pr/rhigh.sym} 1120 -420 0 0 {name=RT15 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -450 0 1 {name=l29 lab=upper14}
C {lab_pin.sym} 1120 -390 0 1 {name=l30 lab=upper15}
C {sg13g2_pr/rhigh.sym} 0 -260 0 0 {name=RT16 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -290 0 1 {name=l31 lab=upper15}
C {lab_pin.sym} 0 -230 0 1 {name=l32 lab=upper16}
C {sg13g2_pr/rhigh.sym} 80 -260 0 0 {name=RT17 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -290 0 1 {name=l33 lab=upper16}
C {lab_pin.sym} 80 -230 0 1 {name=l34 lab=upper17}
C {sg13g2_pr/rhigh.sym} 160 -260 0 0 {name=RT18 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -290 0 1 {name=l35 lab=upper17}
C {lab_pin.sym} 160 -230 0 1 {name=l36 lab=upper18}
C {sg13g2_pr/rhigh.sym} 240 -260 0 0 {name=RT19 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -290 0 1 {name=l37 lab=upper18}
C {lab_pin.sym} 240 -230 0 1 {name=l38 lab=upper19}
C {sg13g2_pr/rhigh.sym} 320 -260 0 0 {name=RT20 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -290 0 1 {name=l39 lab=upper19}
C {lab_pin.sym} 320 -230 0 1 {name=l40 lab=upper20}
C {sg13g2_pr/rhigh.sym} 400 -260 0 0 {name=RT21 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -290 0 1 {name=l41 lab=upper20}
C {lab_pin.sym} 400 -230 0 1 {name=l42 lab=upper21}
C {sg13g2_pr/rhigh.sym} 480 -260 0 0 {name=RT22 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -290 0 1 {name=l43 lab=upper21}
C {lab_pin.sym} 480 -230 0 1 {name=l44 lab=upper22}
C {sg13g2_pr/rhigh.sym} 560 -260 0 0 {name=RT23 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -290 0 1 {name=l45 lab=upper22}
C {lab_pin.sym} 560 -230 0 1 {name=l46 lab=upper23}
C {sg13g2_pr/rhigh.sym} 640 -260 0 0 {name=RT24 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -290 0 1 {name=l47 lab=upper23}
C {lab_pin.sym} 640 -230 0 1 {name=l48 lab=upper24}
C {sg13g2_pr/rhigh.sym} 720 -260 0 0 {name=RT25 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -290 0 1 {name=l49 lab=upper24}
C {lab_pin.sym} 720 -230 0 1 {name=l50 lab=upper25}
C {sg13g2_pr/rhigh.sym} 800 -260 0 0 {name=RT26 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -290 0 1 {name=l51 lab=upper25}
C {lab_pin.sym} 800 -230 0 1 {name=l52 lab=upper26}
C {sg13g2_pr/rhigh.sym} 880 -260 0 0 {name=RT27 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -290 0 1 {name=l53 lab=upper26}
C {lab_pin.sym} 880 -230 0 1 {name=l54 lab=upper27}
C {sg13g2_pr/rhigh.sym} 960 -260 0 0 {name=RT28 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -290 0 1 {name=l55 lab=upper27}
C {lab_pin.sym} 960 -230 0 1 {name=l56 lab=upper28}
C {sg13g2_pr/rhigh.sym} 1040 -260 0 0 {name=RT29 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -290 0 1 {name=l57 lab=upper28}
C {lab_pin.sym} 1040 -230 0 1 {name=l58 lab=TAP0}
T {trim ladder, four units in parallel a step, 7.5 mV at the pin} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RL1 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l59 lab=TAP0}
C {lab_pin.sym} 0 30 0 1 {name=l60 lab=TAP1}
C {sg13g2_pr/rhigh.sym} 80 0 0 0 {name=RL2 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -30 0 1 {name=l61 lab=TAP0}
C {lab_pin.sym} 80 30 0 1 {name=l62 lab=TAP1}
C {sg13g2_pr/rhigh.sym} 160 0 0 0 {name=RL3 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -30 0 1 {name=l63 lab=TAP0}
C {lab_pin.sym} 160 30 0 1 {name=l64 lab=TAP1}
C {sg13g2_pr/rhigh.sym} 240 0 0 0 {name=RL4 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 1 {name=l65 lab=TAP0}
C {lab_pin.sym} 240 30 0 1 {name=l66 lab=TAP1}
C {sg13g2_pr/rhigh.sym} 320 0 0 0 {name=RL5 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 1 {name=l67 lab=TAP1}
C {lab_pin.sym} 320 30 0 1 {name=l68 lab=TAP2}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RL6 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l69 lab=TAP1}
C {lab_pin.sym} 400 30 0 1 {name=l70 lab=TAP2}
C {sg13g2_pr/rhigh.sym} 480 0 0 0 {name=RL7 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 1 {name=l71 lab=TAP1}
C {lab_pin.sym} 480 30 0 1 {name=l72 lab=TAP2}
C {sg13g2_pr/rhigh.sym} 560 0 0 0 {name=RL8 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 1 {name=l73 lab=TAP1}
C {lab_pin.sym} 560 30 0 1 {name=l74 lab=TAP2}
C {sg13g2_pr/rhigh.sym} 640 0 0 0 {name=RL9 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 1 {name=l75 lab=TAP2}
C {lab_pin.sym} 640 30 0 1 {name=l76 lab=TAP3}
C {sg13g2_pr/rhigh.sym} 720 0 0 0 {name=RL10 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l77 lab=TAP2}
C {lab_pin.sym} 720 30 0 1 {name=l78 lab=TAP3}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RL11 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l79 lab=TAP2}
C {lab_pin.sym} 800 30 0 1 {name=l80 lab=TAP3}
C {sg13g2_pr/rhigh.sym} 880 0 0 0 {name=RL12 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -30 0 1 {name=l81 lab=TAP2}
C {lab_pin.sym} 880 30 0 1 {name=l82 lab=TAP3}
C {sg13g2_pr/rhigh.sym} 960 0 0 0 {name=RL13 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 1 {name=l83 lab=TAP3}
C {lab_pin.sym} 960 30 0 1 {name=l84 lab=TAP4}
C {sg13g2_pr/rhigh.sym} 1040 0 0 0 {name=RL14 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l85 lab=TAP3}
C {lab_pin.sym} 1040 30 0 1 {name=l86 lab=TAP4}
C {sg13g2_pr/rhigh.sym} 1120 0 0 0 {name=RL15 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -30 0 1 {name=l87 lab=TAP3}
C {lab_pin.sym} 1120 30 0 1 {name=l88 lab=TAP4}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RL16 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l89 lab=TAP3}
C {lab_pin.sym} 1200 30 0 1 {name=l90 lab=TAP4}
C {sg13g2_pr/rhigh.sym} 0 160 0 0 {name=RL17 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 1 {name=l91 lab=TAP4}
C {lab_pin.sym} 0 190 0 1 {name=l92 lab=TAP5}
C {sg13g2_pr/rhigh.sym} 80 160 0 0 {name=RL18 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 130 0 1 {name=l93 lab=TAP4}
C {lab_pin.sym} 80 190 0 1 {name=l94 lab=TAP5}
C {sg13g2_pr/rhigh.sym} 160 160 0 0 {name=RL19 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 130 0 1 {name=l95 lab=TAP4}
C {lab_pin.sym} 160 190 0 1 {name=l96 lab=TAP5}
C {sg13g2_pr/rhigh.sym} 240 160 0 0 {name=RL20 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 130 0 1 {name=l97 lab=TAP4}
C {lab_pin.sym} 240 190 0 1 {name=l98 lab=TAP5}
C {sg13g2_pr/rhigh.sym} 320 160 0 0 {name=RL21 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 130 0 1 {name=l99 lab=TAP5}
C {lab_pin.sym} 320 190 0 1 {name=l100 lab=TAP6}
C {sg13g2_pr/rhigh.sym} 400 160 0 0 {name=RL22 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 130 0 1 {name=l101 lab=TAP5}
C {lab_pin.sym} 400 190 0 1 {name=l102 lab=TAP6}
C {sg13g2_pr/rhigh.sym} 480 160 0 0 {name=RL23 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 130 0 1 {name=l103 lab=TAP5}
C {lab_pin.sym} 480 190 0 1 {name=l104 lab=TAP6}
C {sg13g2_pr/rhigh.sym} 560 160 0 0 {name=RL24 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 130 0 1 {name=l105 lab=TAP5}
C {lab_pin.sym} 560 190 0 1 {name=l106 lab=TAP6}
C {sg13g2_pr/rhigh.sym} 640 160 0 0 {name=RL25 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 130 0 1 {name=l107 lab=TAP6}
C {lab_pin.sym} 640 190 0 1 {name=l108 lab=TAP7}
C {sg13g2_pr/rhigh.sym} 720 160 0 0 {name=RL26 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 130 0 1 {name=l109 lab=TAP6}
C {lab_pin.sym} 720 190 0 1 {name=l110 lab=TAP7}
C {sg13g2_pr/rhigh.sym} 800 160 0 0 {name=RL27 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 130 0 1 {name=l111 lab=TAP6}
C {lab_pin.sym} 800 190 0 1 {name=l112 lab=TAP7}
C {sg13g2_pr/rhigh.sym} 880 160 0 0 {name=RL28 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 130 0 1 {name=l113 lab=TAP6}
C {lab_pin.sym} 880 190 0 1 {name=l114 lab=TAP7}
C {sg13g2_pr/rhigh.sym} 960 160 0 0 {name=RL29 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 130 0 1 {name=l115 lab=TAP7}
C {lab_pin.sym} 960 190 0 1 {name=l116 lab=TAP8}
C {sg13g2_pr/rhigh.sym} 1040 160 0 0 {name=RL30 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 130 0 1 {name=l117 lab=TAP7}
C {lab_pin.sym} 1040 190 0 1 {name=l118 lab=TAP8}
C {sg13g2_pr/rhigh.sym} 1120 160 0 0 {name=RL31 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 130 0 1 {name=l119 lab=TAP7}
C {lab_pin.sym} 1120 190 0 1 {name=l120 lab=TAP8}
C {sg13g2_pr/rhigh.sym} 1200 160 0 0 {name=RL32 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 130 0 1 {name=l121 lab=TAP7}
C {lab_pin.sym} 1200 190 0 1 {name=l122 lab=TAP8}
T {R_B, 33 units, 124k with the lower ladder} 0 280 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RB1 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l123 lab=TAP8}
C {lab_pin.sym} 0 430 0 1 {name=l124 lab=lower1}
C {sg13g2_pr/rhigh.sym} 80 400 0 0 {name=RB2 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 370 0 1 {name=l125 lab=lower1}
C {lab_pin.sym} 80 430 0 1 {name=l126 lab=lower2}
C {sg13g2_pr/rhigh.sym} 160 400 0 0 {name=RB3 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 370 0 1 {name=l127 lab=lower2}
C {lab_pin.sym} 160 430 0 1 {name=l128 lab=lower3}
C {sg13g2_pr/rhigh.sym} 240 400 0 0 {name=RB4 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 370 0 1 {name=l129 lab=lower3}
C {lab_pin.sym} 240 430 0 1 {name=l130 lab=lower4}
C {sg13g2_pr/rhigh.sym} 320 400 0 0 {name=RB5 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 370 0 1 {name=l131 lab=lower4}
C {lab_pin.sym} 320 430 0 1 {name=l132 lab=lower5}
C {sg13g2_pr/rhigh.sym} 400 400 0 0 {name=RB6 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 1 {name=l133 lab=lower5}
C {lab_pin.sym} 400 430 0 1 {name=l134 lab=lower6}
C {sg13g2_pr/rhigh.sym} 480 400 0 0 {name=RB7 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 370 0 1 {name=l135 lab=lower6}
C {lab_pin.sym} 480 430 0 1 {name=l136 lab=lower7}
C {sg13g2_pr/rhigh.sym} 560 400 0 0 {name=RB8 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 370 0 1 {name=l137 lab=lower7}
C {lab_pin.sym} 560 430 0 1 {name=l138 lab=lower8}
C {sg13g2_pr/rhigh.sym} 640 400 0 0 {name=RB9 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 370 0 1 {name=l139 lab=lower8}
C {lab_pin.sym} 640 430 0 1 {name=l140 lab=lower9}
C {sg13g2_pr/rhigh.sym} 720 400 0 0 {name=RB10 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 370 0 1 {name=l141 lab=lower9}
C {lab_pin.sym} 720 430 0 1 {name=l142 lab=lower10}
C {sg13g2_pr/rhigh.sym} 800 400 0 0 {name=RB11 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 1 {name=l143 lab=lower10}
C {lab_pin.sym} 800 430 0 1 {name=l144 lab=lower11}
C {sg13g2_pr/rhigh.sym} 880 400 0 0 {name=RB12 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 370 0 1 {name=l145 lab=lower11}
C {lab_pin.sym} 880 430 0 1 {name=l146 lab=lower12}
C {sg13g2_pr/rhigh.sym} 960 400 0 0 {name=RB13 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 370 0 1 {name=l147 lab=lower12}
C {lab_pin.sym} 960 430 0 1 {name=l148 lab=lower13}
C {sg13g2_pr/rhigh.sym} 1040 400 0 0 {name=RB14 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 370 0 1 {name=l149 lab=lower13}
C {lab_pin.sym} 1040 430 0 1 {name=l150 lab=lower14}
C {sg13g2_pr/rhigh.sym} 1120 400 0 0 {name=RB15 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 370 0 1 {name=l151 lab=lower14}
C {lab_pin.sym} 1120 430 0 1 {name=l152 lab=lower15}
C {sg13g2_pr/rhigh.sym} 1200 400 0 0 {name=RB16 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 1 {name=l153 lab=lower15}
C {lab_pin.sym} 1200 430 0 1 {name=l154 lab=lower16}
C {sg13g2_pr/rhigh.sym} 1280 400 0 0 {name=RB17 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 370 0 1 {name=l155 lab=lower16}
C {lab_pin.sym} 1280 430 0 1 {name=l156 lab=lower17}
C {sg13g2_pr/rhigh.sym} 0 560 0 0 {name=RB18 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 530 0 1 {name=l157 lab=lower17}
C {lab_pin.sym} 0 590 0 1 {name=l158 lab=lower18}
C {sg13g2_pr/rhigh.sym} 80 560 0 0 {name=RB19 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 530 0 1 {name=l159 lab=lower18}
C {lab_pin.sym} 80 590 0 1 {name=l160 lab=lower19}
C {sg13g2_pr/rhigh.sym} 160 560 0 0 {name=RB20 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 530 0 1 {name=l161 lab=lower19}
C {lab_pin.sym} 160 590 0 1 {name=l162 lab=lower20}
C {sg13g2_pr/rhigh.sym} 240 560 0 0 {name=RB21 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 530 0 1 {name=l163 lab=lower20}
C {lab_pin.sym} 240 590 0 1 {name=l164 lab=lower21}
C {sg13g2_pr/rhigh.sym} 320 560 0 0 {name=RB22 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 530 0 1 {name=l165 lab=lower21}
C {lab_pin.sym} 320 590 0 1 {name=l166 lab=lower22}
C {sg13g2_pr/rhigh.sym} 400 560 0 0 {name=RB23 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 530 0 1 {name=l167 lab=lower22}
C {lab_pin.sym} 400 590 0 1 {name=l168 lab=lower23}
C {sg13g2_pr/rhigh.sym} 480 560 0 0 {name=RB24 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 530 0 1 {name=l169 lab=lower23}
C {lab_pin.sym} 480 590 0 1 {name=l170 lab=lower24}
C {sg13g2_pr/rhigh.sym} 560 560 0 0 {name=RB25 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 530 0 1 {name=l171 lab=lower24}
C {lab_pin.sym} 560 590 0 1 {name=l172 lab=lower25}
C {sg13g2_pr/rhigh.sym} 640 560 0 0 {name=RB26 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 530 0 1 {name=l173 lab=lower25}
C {lab_pin.sym} 640 590 0 1 {name=l174 lab=lower26}
C {sg13g2_pr/rhigh.sym} 720 560 0 0 {name=RB27 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 530 0 1 {name=l175 lab=lower26}
C {lab_pin.sym} 720 590 0 1 {name=l176 lab=lower27}
C {sg13g2_pr/rhigh.sym} 800 560 0 0 {name=RB28 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 530 0 1 {name=l177 lab=lower27}
C {lab_pin.sym} 800 590 0 1 {name=l178 lab=lower28}
C {sg13g2_pr/rhigh.sym} 880 560 0 0 {name=RB29 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 530 0 1 {name=l179 lab=lower28}
C {lab_pin.sym} 880 590 0 1 {name=l180 lab=lower29}
C {sg13g2_pr/rhigh.sym} 960 560 0 0 {name=RB30 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 530 0 1 {name=l181 lab=lower29}
C {lab_pin.sym} 960 590 0 1 {name=l182 lab=lower30}
C {sg13g2_pr/rhigh.sym} 1040 560 0 0 {name=RB31 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 530 0 1 {name=l183 lab=lower30}
C {lab_pin.sym} 1040 590 0 1 {name=l184 lab=lower31}
C {sg13g2_pr/rhigh.sym} 1120 560 0 0 {name=RB32 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 530 0 1 {name=l185 lab=lower31}
C {lab_pin.sym} 1120 590 0 1 {name=l186 lab=lower32}
C {sg13g2_pr/rhigh.sym} 1200 560 0 0 {name=RB33 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 530 0 1 {name=l187 lab=lower32}
C {lab_pin.sym} 1200 590 0 1 {name=l188 lab=NH}
T {R_H, two units, 29 mV hysteresis} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=RH1 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l189 lab=NH}
C {lab_pin.sym} 0 830 0 1 {name=l190 lab=hold}
C {sg13g2_pr/rhigh.sym} 80 800 0 0 {name=RH2 w=3e-6 l=7.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 770 0 1 {name=l191 lab=hold}
C {lab_pin.sym} 80 830 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 800 0 0 {name=MH l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 800 0 0 {name=l193 lab=BOR}
C {lab_pin.sym} 300 770 0 1 {name=l194 lab=NH}
C {lab_pin.sym} 300 830 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 300 800 0 1 {name=l196 lab=VSS}
T {M_H, wide, 120 to 170 Ohm on} 340 790 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -400 0 0 {name=CT model=cap_cmim w=51.5e-6 l=51.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -430 0 1 {name=l197 lab=TAP4}
C {lab_pin.sym} 1400 -370 0 1 {name=l198 lab=VMON}
T {C_T, near 4 pF, bottom plate on VMON} 1440 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -200 0 0 {name=CB model=cap_cmim w=42.5e-6 l=42.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 1 {name=l199 lab=TAP4}
C {lab_pin.sym} 1400 -170 0 1 {name=l200 lab=VSS}
T {C_B, leaves 0.4p for the preamp and low-pass} 1440 -270 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CK model=cap_cmim w=4.72e-6 l=4.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l201 lab=TAP4}
C {lab_pin.sym} 1400 30 0 1 {name=l202 lab=kick_rc}
T {C_K, 34 fF, moves the tap by the hysteresis step} 1440 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1400 100 0 0 {name=RK w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 70 0 1 {name=l203 lab=kick_rc}
C {lab_pin.sym} 1400 130 0 1 {name=l204 lab=KICK}
T {R_K, 200k, gives the kick loop a 7 ns pole} 1440 80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1400 260 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 230 0 1 {name=l205 lab=TAP4}
C {lab_pin.sym} 1400 290 0 1 {name=l206 lab=VSS}
T {TAP4 route} 1420 250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1600 200 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l207 lab=VMON}
C {lab_pin.sym} 1600 230 0 1 {name=l208 lab=VSS}
T {VMON route} 1620 190 0 0 0.3 0.3 {}
T {wire loads} 1440 130 0 0 0.3 0.3 {}
