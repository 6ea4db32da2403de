* mirror_p421_inter: sg13_hv_pmos mirror 4:2:1, 1 row, interdigitated
.subckt mirror_p421_inter d0 d1 d2 g VDD
XD1 VDD VDD VDD VDD sg13_hv_pmos w=5u l=3u ng=1
XM1 d0 g VDD VDD sg13_hv_pmos w=5u l=3u ng=1
XM2 d1 g VDD VDD sg13_hv_pmos w=5u l=3u ng=1
XM3 d0 g VDD VDD sg13_hv_pmos w=5u l=3u ng=1
XM4 d2 g VDD VDD sg13_hv_pmos w=5u l=3u ng=1
XM5 d0 g VDD VDD sg13_hv_pmos w=5u l=3u ng=1
XM6 d1 g VDD VDD sg13_hv_pmos w=5u l=3u ng=1
XM7 d0 g VDD VDD sg13_hv_pmos w=5u l=3u ng=1
XD2 VDD VDD VDD VDD sg13_hv_pmos w=5u l=3u ng=1
.ends
