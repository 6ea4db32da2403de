* corner_p661: sg13_hv_pmos mirror 6:6:1, 1 row, centroid
.subckt corner_p661 d0 d1 d2 g VDD
XD1 VDD VDD VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1
XM1 d1 g VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1
XM2 d0 g VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1
XM3 d1 g VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1
XM4 d0 g VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1
XM5 d1 g VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1
XM6 d0 g VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1
XM7 d2 g VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1
XM8 d0 g VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1
XM9 d1 g VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1
XM10 d0 g VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1
XM11 d1 g VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1
XM12 d0 g VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1
XM13 d1 g VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1
XD2 VDD VDD VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1
.ends
