comp series resistance and capacitance of each Miller branch from its impedance at 1 MHz and 100 MHz
vout out 0 0
vss vss 0 0
va a 0 dc 0 ac 1
vb b 0 dc 0 ac 0
xdut out vss a b comp

.control
set num_threads=1

* branch A driven, branch B held at ground: the capacitance from 1 MHz, the resistance from 100 MHz
ac lin 1 1meg 1meg
let c_a_ff = 1e15 / (2 * pi * 1e6 * imag(1 / va#branch))
print c_a_ff
ac lin 1 100meg 100meg
let r_a_ohm = real(-1 / va#branch)
print r_a_ohm

* branch B driven, branch A held at ground
alter @va[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 1meg 1meg
let c_b_ff = 1e15 / (2 * pi * 1e6 * imag(1 / vb#branch))
print c_b_ff
ac lin 1 100meg 100meg
let r_b_ohm = real(-1 / vb#branch)
print r_b_ohm
.endc
.end
