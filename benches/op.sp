amp quiescent current in the unity-gain follower at 1.65 V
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
let iq_ua = -i(vdd) * 1e6
let vout_v = v(out)
let ibias_v = v(ibias)
print iq_ua vout_v ibias_v
.endc
.end
