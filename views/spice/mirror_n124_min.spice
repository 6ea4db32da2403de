* mirror_n124_min: sg13_hv_nmos mirror 1:2:4, 1 row, centroid
.subckt mirror_n124_min d0 d1 d2 g VSS
XD1 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM1 d2 g VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM2 d1 g VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM3 d2 g VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM4 d0 g VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM5 d2 g VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM6 d1 g VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM7 d2 g VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XD2 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends
