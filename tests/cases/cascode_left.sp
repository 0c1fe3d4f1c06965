amp left summing cascode MC1 over a rail-to-rail input sweep, for the probe translation test
vdd vdd 0 3.3
vss vss 0 0
vin inp 0 1.65
ibias vdd ibias dc 5u
xdut vdd vss inp out out ibias amp
rload out cm 10k
cload out 0 2p
vcm cm 0 1.65

.control
set num_threads=1
save v(out) @n.xdut.xmc1.nsg13_hv_pmos[ids]
dc vin 0 3.3 0.1
let left_ua = vecmin(@n.xdut.xmc1.nsg13_hv_pmos[ids]) * 1e6
print left_ua
.endc
.end
