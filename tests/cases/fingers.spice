* two fingers of one input device, extracted with opposite orientation, and a shorted dummy
.subckt pair VDD VSS INP OUTP
X0 s1 INP OUTP VDD sg13_hv_pmos w=5u l=5u
X1 OUTP INP s1 VDD sg13_hv_pmos w=5u l=5u
X2 tm GATEP s1 VDD sg13_hv_pmos w=3.5u l=6u
X3 VDD VDD VDD VDD sg13_hv_pmos w=5u l=5u
X4 OUTP VSS rhigh l=40u w=0.5u
.ends pair
