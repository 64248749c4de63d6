v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -49.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -112 0 0 0.2 0.2 {}
P 4 5 130 -100 -130 -100 -130 100 130 100 130 -100 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=VMON dir=in}
L 4 -150 -90 -130 -90 {}
T {VMON} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=TRIM0 dir=in}
L 4 -150 -70 -130 -70 {}
T {TRIM0} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=TRIM1 dir=in}
L 4 -150 -50 -130 -50 {}
T {TRIM1} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=TRIM2 dir=in}
L 4 -150 -30 -130 -30 {}
T {TRIM2} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=TRIM3 dir=in}
L 4 -150 -10 -130 -10 {}
T {TRIM3} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=TRIM4 dir=in}
L 4 -150 10 -130 10 {}
T {TRIM4} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=BOR dir=in}
L 4 -150 30 -130 30 {}
T {BOR} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=KICK dir=in}
L 4 -150 50 -130 50 {}
T {KICK} -125 46 0 0 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=VDD dir=inout}
L 7 130 -90 150 -90 {}
T {VDD} 125 -94 0 1 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=VBN dir=in}
L 4 -150 70 -130 70 {}
T {VBN} -125 66 0 0 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=VSS dir=inout}
L 7 130 -70 150 -70 {}
T {VSS} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=TAP dir=out}
L 4 130 -50 150 -50 {}
T {TAP} 125 -54 0 1 0.2 0.2 {}
