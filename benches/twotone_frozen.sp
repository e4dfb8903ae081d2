Karif twotone_frozen: input switch and LNA, two tones at the antenna pin with the quads frozen

.include ../spice/karif_rx.spice
* receive mode throughout, so the mode lines come from the stand-in
.param control_view=0
.options reltol=1e-3

* tone_dbm is the available power of each tone; tones=1 drops the 2.4412 GHz tone
.param tone_dbm=-40
.param tones=2
.param level_dbm={tone_dbm}
.param high_tone_on={tones - 1}
.param tone_emf={sqrt(400 * pwr(10, (level_dbm - 30) / 10))}
* A 20 ps step reads the pin tone 0.2 dB low and the switch and LNA intercept about 2.6 dB high.
.param max_step=10p
.csparam max_step={max_step}

* analog supply
vvdd vdd 0 {vdd}

* antenna port, tones in series behind 50 ohm
vrf_low rf_src rf_mid dc 0 sin(0 {tone_emf} 2.441e9 0.1u)
vrf_high rf_mid 0 dc 0 sin(0 {tone_emf * high_tone_on} 2.4412e9 0.1u)
rrf rf_src rf_in 50

.include frontend_pins.spice
.include frontend_frozen.spice

.save v(rf_in) v(xdut.lna_out) v(xdut.xch_i.gp) v(xdut.xch_i.gn) v(xdut.xch_q.gp) v(xdut.xch_q.gn)

.control
set wr_singlescale
set wr_vecnames
tran $&max_step 5.5u 0 $&max_step
let lna_out = v(xdut.lna_out)
let gm_i = v(xdut.xch_i.gp) - v(xdut.xch_i.gn)
let gm_q = v(xdut.xch_q.gp) - v(xdut.xch_q.gn)
wrdata twotone_frozen.txt v(rf_in) lna_out gm_i gm_q
.endc

.end
