Karif model fit: channel response from the Gm input, LO quad frozen in each state

* supply, and the LNA output at VDD as Ld holds it
vdd vdd 0 {vdd}
vrf rfin vdd 0

* differential ac current into the Gm inputs
iinject xch.gn xch.gp dc 0 ac 1

.include channel_pins.spice
.include channel_frozen.spice

.control
set wr_singlescale
set wr_vecnames

* state 1: the sweep for the pole and notch, then whole MHz points for the running
* transient's offsets and the baseband stage at 1 MHz
ac dec 50 100 100e6
let gm = v(xch.gp) - v(xch.gn)
let gate = v(xch.bgp) - v(xch.bgn)
let bb = v(bbp) - v(bbn)
wrdata model_channel_sweep_state1.txt gm gate bb
ac lin 25 1e6 25e6
let gm = v(xch.gp) - v(xch.gn)
let gate = v(xch.bgp) - v(xch.bgn)
let bb = v(bbp) - v(bbn)
wrdata model_channel_points_state1.txt gm gate bb

* state 2
alterparam state=0
reset
ac dec 50 100 100e6
let gm = v(xch.gp) - v(xch.gn)
let gate = v(xch.bgp) - v(xch.bgn)
let bb = v(bbp) - v(bbn)
wrdata model_channel_sweep_state2.txt gm gate bb
ac lin 25 1e6 25e6
let gm = v(xch.gp) - v(xch.gn)
let gate = v(xch.bgp) - v(xch.bgn)
let bb = v(bbp) - v(bbn)
wrdata model_channel_points_state2.txt gm gate bb
.endc

.end
