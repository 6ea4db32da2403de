* mirror_p2248: sg13_hv_pmos mirror 2:2:4:8, 2 rows, centroid
.subckt mirror_p2248 d0 d1 d2 d3 g VDD
XD1 VDD VDD VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM1 d2 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM2 d1 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM3 d3 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM4 d3 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM5 d2 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM6 d0 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM7 d3 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM8 d3 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XD2 VDD VDD VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XD3 VDD VDD VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM9 d3 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM10 d3 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM11 d0 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM12 d2 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM13 d3 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM14 d3 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM15 d1 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XM16 d2 g VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XD4 VDD VDD VDD VDD sg13_hv_pmos w=2u l=1u ng=1
.ends
