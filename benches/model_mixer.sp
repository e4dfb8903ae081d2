Karif model fit: one channel switching, tones 10 and 25 MHz above a 2.44 GHz LO at the Gm input

* A 200 ns window holds whole cycles of both tones and of the LO. The running pole lies above
* the frozen one, so the ratio of running to frozen gain rises with the offset, and two offsets
* are needed to carry it back to 1 MHz.
.options reltol=1e-3

vdd vdd 0 {vdd}

* RF at the LNA output node, which sits at VDD through Ld; the tones start after the settle release
vrf_low rf_mid vdd dc 0 sin(0 14m 2.45e9 0.22u)
vrf_high rf_src rf_mid dc 0 sin(0 14m 2.465e9 0.22u)
rrf rf_src rfin 100

* LO, 0.4 V peak behind 50 ohm, into both limiters of the channel
vlo_p lo_p_src 0 dc 0 sin(0 0.4 2.44e9 0 0 90)
vlo_n lo_n_src 0 dc 0 sin(0 0.4 2.44e9 0 0 270)
rlo_p lo_p_src lo_p 50
rlo_n lo_n_src lo_n 50

* SETTLE holds the notch while the LO starts and the coupling caps charge
vsettle settle_src 0 pwl(0 {vdd_dig} 0.2u {vdd_dig} 0.202u 0)

.include channel_pins.spice

.save v(vdd) v(rf_src) v(rfin) v(xch.gp) v(xch.gn) v(xch.bgp) v(xch.bgn) v(bbp) v(bbn) v(vcm)

.control
set wr_singlescale
set wr_vecnames
tran 10p 0.45u 0 10p
let gm = v(xch.gp) - v(xch.gn)
let gate = v(xch.bgp) - v(xch.bgn)
let bb = v(bbp) - v(bbn)
let vcm = v(vcm)
let gate_p = v(xch.bgp)
let gate_n = v(xch.bgn)
let rf = v(rfin) - v(vdd)
let rf_current = (v(rf_src) - v(rfin)) / 100
wrdata model_mixer.txt gm gate bb vcm gate_p gate_n rf rf_current
.endc

.end
