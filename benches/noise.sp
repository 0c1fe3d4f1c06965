amp input-referred noise in the loaded follower at 1.65 V
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc 1.65 ac 1
ibias vdd ibias dc 5u
xdut vdd vss inp out out ibias amp
rload out cm 10k
cload out 0 2p
vcm cm 0 1.65

.control
set num_threads=1
noise v(out) vin dec 20 1 10meg
setplot noise1

* meas does not take a noise plot, so the grid is searched here; 1 MHz is a grid point
let density = inoise_spectrum
let points = length(frequency)
let k = 0
while frequency[k] < 0.999999e6
  let k = k + 1
end
let en_1mhz_nv = density[k] * 1e9

* first point from below that is under 1.414 times the 1 MHz level, interpolated in log-log
let level = 1.414 * density[k]
let k = 0
while density[k] > level
  let k = k + 1
end
let j = k - 1
let slope = (ln(frequency[k]) - ln(frequency[j])) / (ln(density[k]) - ln(density[j]))
let corner = exp(ln(frequency[j]) + (ln(level) - ln(density[j])) * slope)
let flicker_corner_khz = corner / 1e3
print en_1mhz_nv flicker_corner_khz
.endc
.end
