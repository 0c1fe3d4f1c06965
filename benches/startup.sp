amp power-up of the unity-gain follower at 1.65 V, supply ramps of 1, 10 and 100 us from zero
.param ramp=10u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
vin inp 0 1.65
ibias vdd ibias pwl(0 0 {ramp} 5u)
xdut vdd vss inp out out ibias amp
rload out cm 10k
cload out 0 2p
vcm cm 0 1.65

* the trapezoidal rule stalls while the supply is still below the thresholds, and at fast_cold the
* time step collapses at the ibias node during the slow ramps unless the charge tolerance is tighter
.option method=gear reltol=1e-4 itl4=200 chgtol=1e-15

.control
set num_threads=1
let worst = 0
foreach time 1u 10u 100u
  alterparam ramp=$time
  reset
  tran 200n 300u
  let settled = 0
  meas tran settled find v(out) at = 299u
  let error = abs(settled - 1.65)
  if error > worst
    let worst = error
  end
end
let startup_error_mv = worst * 1e3
print startup_error_mv
.endc
.end
