amp loop gain of the loaded follower by double injection at the output
.param vcm=1.65
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 {vcm}
vcmload cm 0 1.65
ibias1 vdd ibias1 dc 5u
ibias2 vdd ibias2 dc 5u

* two equal followers, one for each injection, so a single ac run gives both
xdutv vdd vss inp innv outv ibias1 amp
rloadv outv cm 10k
cloadv outv 0 2p
vinjv innv outv dc 0 ac 1

xduti vdd vss inp inni outi ibias2 amp
rloadi outi cm 10k
cloadi outi 0 2p
vinji inni outi dc 0
iinji 0 outi dc 0 ac 1

.control
set num_threads=1
ac dec 40 1 1g

* voltage ratio around the loop, and current into the driver over current into the feedback side
let tv = -v(outv) / v(innv)
let ti = (1 + i(vinji)) / (-i(vinji))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac gbw when loop_db = 0 fall = 1
meas ac phase_at_gbw find loop_deg at = gbw
meas ac gain_10hz find loop_db at = 10
let dc_gain_db = gain_10hz
let gbw_mhz = gbw / 1e6
let pm_deg = 180 + phase_at_gbw
print dc_gain_db gbw_mhz pm_deg

* the loop gain for the datasheet's plot, in the run's own folder
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_db loop_deg
.endc
.end
