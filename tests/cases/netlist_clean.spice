* unit instances only; the m= in this comment is not an instance
.subckt pair d g s b
XM1 d g s b sg13_hv_nmos w=2u l=1u ng=1
XM2 d g s b sg13_hv_nmos w=2u l=1u ng=1 * not m=2
xm3 d g s b sg13_hv_nmos w=2u l=1u ng=1
.ends
