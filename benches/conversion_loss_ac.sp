Karif conversion loss: frozen channel gain from the Gm input at the offsets of the switching run

vdd vdd 0 {vdd}
vrf rfin vdd dc 0

* differential ac current into the Gm inputs
iinject xch.gn xch.gp dc 0 ac 1

.include channel_pins.spice
.include channel_frozen.spice

.control
set wr_singlescale
set wr_vecnames
ac lin 25 1e6 25e6
let gm = v(xch.gp) - v(xch.gn)
let bb = v(bbp) - v(bbn)
wrdata conversion_loss_ac_state1.txt gm bb
alterparam state=0
reset
ac lin 25 1e6 25e6
let gm = v(xch.gp) - v(xch.gn)
let bb = v(bbp) - v(bbn)
wrdata conversion_loss_ac_state2.txt gm bb
.endc

.end
