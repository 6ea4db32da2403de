* bus_pair_n6: sg13_hv_nmos pair, 6 units each, ABBA
.subckt bus_pair_n6 da db ga gb s VSS
XM1 da ga s VSS sg13_hv_nmos w=7.95u l=3.19u ng=1
XM2 db gb s VSS sg13_hv_nmos w=7.95u l=3.19u ng=1
XM3 db gb s VSS sg13_hv_nmos w=7.95u l=3.19u ng=1
XM4 da ga s VSS sg13_hv_nmos w=7.95u l=3.19u ng=1
XM5 da ga s VSS sg13_hv_nmos w=7.95u l=3.19u ng=1
XM6 db gb s VSS sg13_hv_nmos w=7.95u l=3.19u ng=1
XM7 db gb s VSS sg13_hv_nmos w=7.95u l=3.19u ng=1
XM8 da ga s VSS sg13_hv_nmos w=7.95u l=3.19u ng=1
XM9 da ga s VSS sg13_hv_nmos w=7.95u l=3.19u ng=1
XM10 db gb s VSS sg13_hv_nmos w=7.95u l=3.19u ng=1
XM11 db gb s VSS sg13_hv_nmos w=7.95u l=3.19u ng=1
XM12 da ga s VSS sg13_hv_nmos w=7.95u l=3.19u ng=1
.ends
