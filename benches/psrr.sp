amp supply rejection at 1 kHz in the follower at 1.65 V
vdd vdd 0 dc {vdd} ac 1
vss vss 0 0
vin inp 0 1.65
ibias vdd ibias dc 5u
xdut vdd vss inp out out ibias amp
rload out cm 10k
cload out 0 2p
vcm cm 0 1.65

.control
set num_threads=1
ac dec 10 100 100k
let rejection = -db(v(out) / v(vdd))
meas ac vdd_1khz_db find rejection at = 1k
print vdd_1khz_db
.endc
.end
