* corner_ring_8160x12180: sg13_hv_pmos mirror 2:2, 2 rows, centroid
.subckt corner_ring_8160x12180 d0 d1 g VDD
XM1 d0 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM2 d1 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM3 d1 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM4 d0 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
.ends
