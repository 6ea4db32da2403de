* corner_p621: sg13_hv_pmos mirror 6:2:1, 1 row, centroid
.subckt corner_p621 d0 d1 d2 g VDD
XD1 VDD VDD VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XM1 d0 g VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XM2 d1 g VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XM3 d0 g VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XM4 d0 g VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XM5 d2 g VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XM6 d0 g VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XM7 d0 g VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XM8 d1 g VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XM9 d0 g VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XD2 VDD VDD VDD VDD sg13_hv_pmos w=1u l=1u ng=1
.ends
