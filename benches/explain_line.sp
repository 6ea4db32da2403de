* biasgen line regulation, device view: core current and cascode margins at VDD 3.0 V
* Reads the schematic's devices by name, which the extracted netlist renumbers, so it runs on the
* schematic only, through benches/explain.toml with --schematic. The circuit is line.sp's.

Vsup vdd 0 {vdd}
Vt0 t0 0 {vdd * (trim - 2 * floor(trim / 2))}
Vt1 t1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
Vt2 t2 0 {vdd * (floor(trim / 4) - 2 * floor(trim / 8))}
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0
Vcyc cyc 0 0
Xdut vdd 0 o1 o2 o3 pd1 pd2 pd3 cyc t0 t1 t2 biasgen

Vm1 o1 n1 0
XD1A n1 n1 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD1B n1 n1 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD1C n1 n1 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD1D n1 n1 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD2 o2 o2 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD3 o3 o3 0 0 sg13_hv_nmos w=10u l=4u ng=1

* a hint for the first operating point only; the bias generator has no zero-current solution
.nodeset v(xdut.ng)=0.8 v(xdut.pg)={vdd - 1.5} v(xdut.vcn)=1.5 v(xdut.vcp)={vdd - 2} v(xdut.sug)={vdd}

.control
* the lowest supply of the line sweep
alter vsup dc = 3.0
op
let iref_ua = @n.xdut.xc2.nsg13_hv_nmos[ids] * 1e6
let leg_cascode_margin_v = abs(@n.xdut.xlc_mdac1_1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xlc_mdac1_1.nsg13_hv_pmos[vdss])
let master_cascode_margin_v = abs(@n.xdut.xmc_1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmc_1.nsg13_hv_pmos[vdss])
let leg_unit_vsd_v = v(vdd) - v(xdut.mdac1_d)
print iref_ua leg_cascode_margin_v master_cascode_margin_v leg_unit_vsd_v
.endc

.end
