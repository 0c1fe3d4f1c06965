amp input offset in the follower at 1.65 V, one mismatch sample per run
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
op
let vos_mv = (v(out) - v(inp)) * 1e3
print vos_mv
.endc
.end
