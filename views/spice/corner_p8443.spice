* corner_p8443: sg13_hv_pmos mirror 8:4:4:3, 1 row, centroid
.subckt corner_p8443 d0 d1 d2 d3 g VDD
XD1 VDD VDD VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM1 d0 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM2 d2 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM3 d1 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM4 d0 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM5 d3 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM6 d0 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM7 d2 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM8 d1 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM9 d0 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM10 d3 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM11 d0 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM12 d1 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM13 d2 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM14 d0 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM15 d3 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM16 d0 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM17 d1 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM18 d2 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XM19 d0 g VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
XD2 VDD VDD VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1
.ends
