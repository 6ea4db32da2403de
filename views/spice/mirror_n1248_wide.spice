* mirror_n1248_wide: sg13_hv_nmos mirror 1:2:4:8, 3 rows, centroid
.subckt mirror_n1248_wide d0 d1 d2 d3 g VSS
XD1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM1 d2 g VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM2 d3 g VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM3 d3 g VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM4 d1 g VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM5 d3 g VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XD2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XD3 VSS VSS VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM6 d3 g VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM7 d2 g VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM8 d0 g VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM9 d2 g VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM10 d3 g VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XD4 VSS VSS VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XD5 VSS VSS VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM11 d3 g VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM12 d1 g VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM13 d3 g VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM14 d3 g VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM15 d2 g VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XD6 VSS VSS VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
.ends
