* mdac1_not_wired: the legs call leaves mdac1_d out, so d1 belongs to no leg
.subckt biasgen_legs d0 d1 d2 d3 gm g VDD
XD1 VDD VDD VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM1 d1 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM2 d2 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM3 d0 gm VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM4 d1 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM5 d3 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM6 d1 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM7 d0 gm VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM8 d2 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM9 d1 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XD2 VDD VDD VDD VDD sg13_hv_pmos w=8u l=8u ng=1
.ends

.subckt biasgen VDD VSS
Xlegs md spare_d mdac2_d mdac3_d pm pl VDD biasgen_legs
.ends
