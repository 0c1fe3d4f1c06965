amp recovery of the follower at 1.65 V from a starved summing circuit with both current switches on
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 1.65
ibias vdd ibias dc 5u
xdut vdd vss inp out out ibias amp
rload out cm 10k
cload out 0 2p
vcm cm 0 1.65
.option method=gear reltol=1e-4

* fold nodes pulled low, the PMOS pair's drains at its source, both switch mirrors on: a state
* that a supply ramp once reached and that held without a start-up device
.ic v(out)=2.84 v(xdut.f1)=0.18 v(xdut.f2)=0.19 v(xdut.stp)=3.23 v(xdut.g2)=3.23 v(xdut.g1)=0.41
+ v(xdut.d)=0.41 v(xdut.c)=0.41 v(xdut.a)=1.62 v(xdut.b)=1.48 v(xdut.stn)=0.16 v(xdut.xn)=1.14 v(xdut.xp)=2.2

.control
set num_threads=1
tran 100n 100u
let settled = 0
meas tran settled find v(out) at = 99u
let latch_error_mv = abs(settled - 1.65) * 1e3
print latch_error_mv
.endc
.end
