amp large steps of the follower input, rail to rail and back, 20 us each
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 pwl(0 1.65 10u 1.65 10.1u 0.1 30u 0.1 30.1u 3.2 50u 3.2 50.1u 1.65 70u 1.65 70.1u 2.7 90u 2.7 90.1u 0.6 110u 0.6)
ibias vdd ibias dc 5u
xdut vdd vss inp out out ibias amp
rload out cm 10k
cload out 0 2p
vcm cm 0 1.65
* more Newton iterations per time point and a tighter charge tolerance: the rail-to-rail edge
* needs both at fast_cold, where the time step otherwise collapses at the ibias node
.option method=gear reltol=1e-4 itl4=200 chgtol=1e-15

.control
set num_threads=1
tran 20n 110u
let worst = 0
foreach time 29u 49u 69u 89u 109u
  let final = 0
  meas tran final find v(out) at = $time
  meas tran target find v(inp) at = $time
  let error = abs(final - target)
  if error > worst
    let worst = error
  end
end
let step_error_mv = worst * 1e3
print step_error_mv
.endc
.end
