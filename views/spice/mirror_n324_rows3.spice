* mirror_n324_rows3: sg13_hv_nmos mirror 3:2:4, 3 rows, centroid
.subckt mirror_n324_rows3 d0 d1 d2 g VSS
XD1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XM1 d1 g VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XM2 d2 g VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XM3 d2 g VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XD2 VSS VSS VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XD3 VSS VSS VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XM4 d0 g VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XM5 d0 g VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XM6 d0 g VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XD4 VSS VSS VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XD5 VSS VSS VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XM7 d2 g VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XM8 d2 g VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XM9 d1 g VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XD6 VSS VSS VSS VSS sg13_hv_nmos w=2u l=1u ng=1
.ends
