* biasgen leg cascode: the supply current that its drain junction and gate overlap couple into a leg output (sizing check, never signed off)
* One 4/1 um leg cascode at ss_cold and trim code 0, biased as in the psrr bench's operating point:
* the leg unit is an ideal 0.975 uA source, vcl sits 1.2116 V under VDD, and the OTA's diode holds
* the output at 0.7357 V. Prints the PSP charge derivatives, the junction and overlap capacitances,
* and the AC drain current at 10 MHz for 1 V of supply ripple.

.lib cornerMOShv.lib mos_ss
.temp -40
.param supply=3.0 unit=0.975u gate_vsg=1.2116 output=0.7357

* VDD, the well and the cascode gate carry the ripple, and the OTA's diode is an AC ground
Vsup vdd 0 dc {supply} ac 1
Vgate vdd g dc {gate_vsg}
Iunit vdd s dc {unit}
Vout d 0 dc {output}
XC d g s vdd sg13_hv_pmos w=4u l=1u ng=1

.control
op
let ids_ua = @n.xc.nsg13_hv_pmos[ids] * 1e6
let vsb_v = @n.xc.nsg13_hv_pmos[vsb]
let vds_v = @n.xc.nsg13_hv_pmos[vds]
let cjd_ff = @n.xc.nsg13_hv_pmos[cjd] * 1e15
let cgdol_ff = @n.xc.nsg13_hv_pmos[cgdol] * 1e15
let cdb_ff = @n.xc.nsg13_hv_pmos[cdb] * 1e15
let cdg_ff = @n.xc.nsg13_hv_pmos[cdg] * 1e15
let cds_ff = @n.xc.nsg13_hv_pmos[cds] * 1e15
let cdd_ff = @n.xc.nsg13_hv_pmos[cdd] * 1e15
print ids_ua vsb_v vds_v
print cjd_ff cgdol_ff cdb_ff cdg_ff cds_ff cdd_ff
ac lin 1 10meg 10meg
let coupled_na = mag(i(vout)) * 1e9
print coupled_na
.endc

.end
