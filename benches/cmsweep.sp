amp least summing-circuit cascode branch current over a rail-to-rail input sweep in the follower
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 1.65
ibias vdd ibias dc 5u
xdut vdd vss inp out out ibias amp
rload out cm 10k
cload out 0 2p
vcm cm 0 1.65

.control
set num_threads=1
* the summing cascodes MC3 and MC4 are two units each, whose currents add
save v(out) @n.xdut.xmc1.nsg13_hv_pmos[ids] @n.xdut.xmc2.nsg13_hv_pmos[ids]
+ @n.xdut.xmc3_1.nsg13_hv_nmos[ids] @n.xdut.xmc3_2.nsg13_hv_nmos[ids]
+ @n.xdut.xmc4_1.nsg13_hv_nmos[ids] @n.xdut.xmc4_2.nsg13_hv_nmos[ids]
dc vin 0 3.3 0.02
let top_left = vecmin(@n.xdut.xmc1.nsg13_hv_pmos[ids])
let top_right = vecmin(@n.xdut.xmc2.nsg13_hv_pmos[ids])
let bottom_left = vecmin(@n.xdut.xmc3_1.nsg13_hv_nmos[ids] + @n.xdut.xmc3_2.nsg13_hv_nmos[ids])
let bottom_right = vecmin(@n.xdut.xmc4_1.nsg13_hv_nmos[ids] + @n.xdut.xmc4_2.nsg13_hv_nmos[ids])
let least = top_left
if top_right < least
  let least = top_right
end
if bottom_left < least
  let least = bottom_left
end
if bottom_right < least
  let least = bottom_right
end
let min_branch_ua = least * 1e6
let top_left_ua = top_left * 1e6
let top_right_ua = top_right * 1e6
print min_branch_ua top_left_ua top_right_ua
.endc
.end
