gm/ID sweep of one sg13g2 hv transistor

* corner, temperature, device and polarity are set by protrace.sizing.sweep
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.param polarity=1

.param length=1u drain=0.8 width=10u supply=3.3
.csparam polarity=polarity

* bias
vs s 0 {(1-polarity)/2*supply}
vb b s 0
vd d s {polarity*drain}
vg g s 0

XM1 d g s b sg13_hv_nmos w={width} l={length} ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

let start = 0.2*polarity
let stop = 3.3*polarity
let step = 0.025*polarity

foreach length 0.45u 0.6u 1u 2u 4u
  foreach drain 0.3 0.8 1.65
    alterparam length=$length
    alterparam drain=$drain
    reset

    * reset drops the save list, so it is made again for every sweep; psp's cgg
    * leaves out the overlaps, which are saved beside it
    save v(g) v(d) v(s)
    save @n.xm1.nsg13_hv_nmos[l] @n.xm1.nsg13_hv_nmos[w]
    save @n.xm1.nsg13_hv_nmos[ids] @n.xm1.nsg13_hv_nmos[gm] @n.xm1.nsg13_hv_nmos[gds] @n.xm1.nsg13_hv_nmos[vth]
    save @n.xm1.nsg13_hv_nmos[cgg] @n.xm1.nsg13_hv_nmos[cgsol] @n.xm1.nsg13_hv_nmos[cgdol] @n.xm1.nsg13_hv_nmos[lp_cgbov]
    dc vg $&start $&stop $&step

    wrdata sweep.txt v(g) v(d) v(s) @n.xm1.nsg13_hv_nmos[l] @n.xm1.nsg13_hv_nmos[w] @n.xm1.nsg13_hv_nmos[ids] @n.xm1.nsg13_hv_nmos[gm] @n.xm1.nsg13_hv_nmos[gds] @n.xm1.nsg13_hv_nmos[vth] @n.xm1.nsg13_hv_nmos[cgg] @n.xm1.nsg13_hv_nmos[cgsol] @n.xm1.nsg13_hv_nmos[cgdol] @n.xm1.nsg13_hv_nmos[lp_cgbov]
  end
end
.endc

.end
