* mirror_p24_leg: sg13_hv_pmos mirror 2:4, 1 row, centroid
.subckt mirror_p24_leg d0 d1 g VDD
XD1 VDD VDD VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM1 d1 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM2 d0 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM3 d1 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM4 d1 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM5 d0 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM6 d1 g VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XD2 VDD VDD VDD VDD sg13_hv_pmos w=8u l=8u ng=1
.ends
