* mirror_p124_min: sg13_hv_pmos mirror 1:2:4, 1 row, centroid
.subckt mirror_p124_min d0 d1 d2 g VDD
XD1 VDD VDD VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XM1 d2 g VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XM2 d1 g VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XM3 d2 g VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XM4 d0 g VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XM5 d2 g VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XM6 d1 g VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XM7 d2 g VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
XD2 VDD VDD VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends
