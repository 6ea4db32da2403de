* one multiplied instance
.subckt pair d g s b
XM1 d g s b sg13_hv_nmos w=2u l=1u m=2
XM2 d g s b sg13_hv_nmos w=2u l=1u ng=1
.ends
