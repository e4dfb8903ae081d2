Karif twotone_channel: channel I alone, two tones 1.0 and 1.2 MHz above a 2.44 GHz LO at its C2 input

.options reltol=1e-3

* source_dbv is the peak EMF of each tone; tones=1 drops the 1.2 MHz tone
.param source_dbv=-40
.param tones=2
.param level_dbv={source_dbv}
.param high_tone_on={tones - 1}
.param tone_emf={pwr(10, level_dbv / 20)}

* The source stands for the LNA output as channel I sees it: the LNA tank and channel Q,
* reduced to a series resistance and inductance at 2.441 GHz (twotone_source and
* twotone_channel_input). The values are set for each corner.
.param source_r=100
.param source_l=1n

vdd vdd 0 {vdd}

* tones in series, held at VDD for dc as Ld holds the LNA output
* Both start at 0.42 us, after the settle release, so neither is stored on the coupling caps.
vrf_low rf_src rf_mid dc 0 sin(0 {tone_emf} 2.441e9 0.42u)
vrf_high rf_mid vdd dc 0 sin(0 {tone_emf * high_tone_on} 2.4412e9 0.42u)
rsource rf_src rf_series {source_r}
lsource rf_series rfin {source_l}

* LO of channel I, 0.4 V peak behind 50 ohm, phases as at the front end's LO_IP and LO_IN
vlo_p lo_p_src 0 dc 0 sin(0 0.4 2.44e9 0 0 90)
vlo_n lo_n_src 0 dc 0 sin(0 0.4 2.44e9 0 0 270)
rlo_p lo_p_src lo_p 50
rlo_n lo_n_src lo_n 50

* SETTLE holds the notch while the LO starts, released at 0.4 us
vsettle settle_src 0 pwl(0 {vdd_dig} 0.4u {vdd_dig} 0.402u 0)

.include channel_pins.spice

.save v(rfin) v(xch.gp) v(xch.gn) v(bbp) v(bbn) v(vcm) v(xch.bgp) v(xch.bgn)

.control
set wr_singlescale
set wr_vecnames
tran 10p 5.5u 0 10p
let gm = v(xch.gp) - v(xch.gn)
let bb = v(bbp) - v(bbn)
let vcm = v(vcm)
let gate_p = v(xch.bgp)
let gate_n = v(xch.bgn)
wrdata twotone_channel.txt v(rfin) gm bb vcm gate_p gate_n
.endc

.end
