* cascode_n: sg13_hv_nmos cascode stack, 2 units, source device w=10u l=2u, cascode w=10u l=1u
.subckt cascode_n d gc gs VSS
XD1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=2u ng=1
XM1 x gs VSS VSS sg13_hv_nmos w=10u l=2u ng=1
XM2 x gs VSS VSS sg13_hv_nmos w=10u l=2u ng=1
XD2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=2u ng=1
XD3 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ng=1
XM3 d gc x VSS sg13_hv_nmos w=10u l=1u ng=1
XM4 d gc x VSS sg13_hv_nmos w=10u l=1u ng=1
XD4 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ng=1
.ends
