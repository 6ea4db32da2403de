* corner_ring_38400x7140: sg13_hv_pmos mirror 1:2, 1 row, centroid
.subckt corner_ring_38400x7140 d0 d1 g VDD
XM1 d1 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM2 d0 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM3 d1 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
.ends
