Karif model fit: channel linearity, one 1 MHz tone at the Gm input, LO quad frozen

vdd vdd 0 {vdd}
vrf rfin vdd 0

* differential tone current into the Gm inputs, about 15 mV at the pair
iinject xch.gn xch.gp dc 0 sin(0 12u 1e6)

.include channel_pins.spice
.include channel_frozen.spice

.save v(xch.gp) v(xch.gn) v(xch.bgp) v(xch.bgn) v(bbp) v(bbn)

.control
set wr_singlescale
set wr_vecnames
tran 1n 1.5u 0 2n
let gm = v(xch.gp) - v(xch.gn)
let gate = v(xch.bgp) - v(xch.bgn)
let bb = v(bbp) - v(bbn)
wrdata model_im3.txt gm gate bb
.endc

.end
