* pair_n_abba: sg13_hv_nmos pair, 2 units each, ABBA
.subckt pair_n_abba da db ga gb s VSS
XD1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM1 da ga s VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM2 db gb s VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM3 db gb s VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM4 da ga s VSS sg13_hv_nmos w=10u l=0.45u ng=1
XD2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
.ends
