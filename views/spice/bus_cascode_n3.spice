* bus_cascode_n3: sg13_hv_nmos cascode stack, 3 units, source device w=5u l=5.28u, cascode w=5u l=7.43u
.subckt bus_cascode_n3 d gc gs VSS
XD1 VSS VSS VSS VSS sg13_hv_nmos w=5u l=5.28u ng=1
XM1 x gs VSS VSS sg13_hv_nmos w=5u l=5.28u ng=1
XM2 x gs VSS VSS sg13_hv_nmos w=5u l=5.28u ng=1
XM3 x gs VSS VSS sg13_hv_nmos w=5u l=5.28u ng=1
XD2 VSS VSS VSS VSS sg13_hv_nmos w=5u l=5.28u ng=1
XD3 VSS VSS VSS VSS sg13_hv_nmos w=5u l=7.43u ng=1
XM4 d gc x VSS sg13_hv_nmos w=5u l=7.43u ng=1
XM5 d gc x VSS sg13_hv_nmos w=5u l=7.43u ng=1
XM6 d gc x VSS sg13_hv_nmos w=5u l=7.43u ng=1
XD4 VSS VSS VSS VSS sg13_hv_nmos w=5u l=7.43u ng=1
.ends
