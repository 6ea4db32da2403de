* no_mdac1_unit: the legs wire mdac1_d to d1, but no unit of biasgen_legs drives d1
.subckt biasgen_legs d0 d1 d2 d3 gm g VDD
XD1 VDD VDD VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM2 d2 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM3 d0 gm VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM5 d3 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM7 d0 gm VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM8 d2 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XD2 VDD VDD VDD VDD sg13_hv_pmos w=8u l=8u ng=1
.ends

.subckt biasgen VDD VSS
Xlegs md mdac1_d mdac2_d mdac3_d pm pl VDD biasgen_legs
.ends
