* pair_p_cross: sg13_hv_pmos pair, 2 units each, cross
.subckt pair_p_cross da db ga gb s VDD
XD1 VDD VDD VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM1 da ga s VDD sg13_hv_pmos w=8u l=8u ng=1
XM2 db gb s VDD sg13_hv_pmos w=8u l=8u ng=1
XD2 VDD VDD VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XD3 VDD VDD VDD VDD sg13_hv_pmos w=8u l=8u ng=1
XM3 db gb s VDD sg13_hv_pmos w=8u l=8u ng=1
XM4 da ga s VDD sg13_hv_pmos w=8u l=8u ng=1
XD4 VDD VDD VDD VDD sg13_hv_pmos w=8u l=8u ng=1
.ends
