* gm/Id sweep of sg13_hv_nmos: one 10 um instance for each L, all on the same nodes
* The run folder supplies corner.inc (the .lib line of the process corner) and a
* .spiceinit that sets the lists temps, rout_temps, vds_list and vsb_list.

.include corner.inc

Vg g 0 0
Vd d 0 1
Vb b 0 0

XL0 d g 0 b sg13_hv_nmos w=10u l=0.45u ng=1
XL1 d g 0 b sg13_hv_nmos w=10u l=0.6u ng=1
XL2 d g 0 b sg13_hv_nmos w=10u l=1u ng=1
XL3 d g 0 b sg13_hv_nmos w=10u l=2u ng=1
XL4 d g 0 b sg13_hv_nmos w=10u l=3u ng=1
XL5 d g 0 b sg13_hv_nmos w=10u l=4u ng=1
XL6 d g 0 b sg13_hv_nmos w=10u l=8u ng=1

.control
set wr_singlescale
set wr_vecnames
set insts = ( xl0 xl1 xl2 xl3 xl4 xl5 xl6 )
set params = ( ids gm gds gmb cgg cgd cdd cgsol cgdol cjd vth vdss )
set vecs = ( )
foreach inst $insts
  foreach param $params
    set vecs = ( $vecs @n.{$inst}.nsg13_hv_nmos[{$param}] )
  end
end
save $vecs

* Vds 1 V, Vsb 0, every temperature
* (a loop variable named temp would also set the option temp, as a string)
foreach celsius $temps
  option temp=$celsius
  alter vd dc = 1
  alter vb dc = 0
  dc vg 0 3.3 0.01
  wrdata main_{$celsius} $vecs
  destroy all
end

* Vds and Vsb points at the sign-off temperatures of this corner
foreach celsius $rout_temps
  option temp=$celsius
  foreach vsb $vsb_list
    alter vb dc = -$vsb
    foreach vds $vds_list
      alter vd dc = $vds
      dc vg 0 3.3 0.01
      wrdata rout_{$celsius}_{$vds}_{$vsb} $vecs
      destroy all
    end
  end
end
.endc

.end
