amp output swing, open loop with 100 mV of input overdrive each way
vdd vdd 0 {vdd}
vss vss 0 0
vinp inp 0 1.65
vinn inn 0 1.65
ibias vdd ibias dc 5u
xdut vdd vss inp inn out ibias amp
rload out cm 10k
cload out 0 2p
vcm cm 0 1.65

.control
set num_threads=1
dc vinp 1.55 1.75 0.01
meas dc out_low find v(out) at = 1.55
meas dc out_high find v(out) at = 1.75
meas dc supply find v(vdd) at = 1.75
let high_headroom_v = supply - out_high
let low_headroom_v = out_low
print high_headroom_v low_headroom_v

* the transfer curve for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata swing_curve.txt v(out)
.endc
.end
