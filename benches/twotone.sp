Karif twotone: whole front end, two tones 1.0 and 1.2 MHz above a 2.44 GHz LO

.include ../spice/karif_rx.spice
* receive mode throughout, so the mode lines come from the stand-in
.param control_view=0
.options reltol=1e-3

* tone_dbm is the available power of each tone; tones=1 drops the 1.2 MHz tone
.param tone_dbm=-40
.param tones=2
.param level_dbm={tone_dbm}
.param high_tone_on={tones - 1}
.param tone_emf={sqrt(400 * pwr(10, (level_dbm - 30) / 10))}

* analog supply
vvdd vdd 0 {vdd}

* antenna port, tones in series behind 50 ohm
* Both tones start at 0.42 us, after the settle release, so neither is stored on the coupling caps.
vrf_low rf_src rf_mid dc 0 sin(0 {tone_emf} 2.441e9 0.42u)
vrf_high rf_mid 0 dc 0 sin(0 {tone_emf * high_tone_on} 2.4412e9 0.42u)
rrf rf_src rf_in 50

* quadrature LO, 0.4 V peak behind 50 ohm; the Q phase lags I by a quarter period
vlo_ip lo_ip_src 0 dc 0 sin(0 0.4 2.44e9 0 0 90)
vlo_qp lo_qp_src 0 dc 0 sin(0 0.4 2.44e9 0 0 0)
vlo_in lo_in_src 0 dc 0 sin(0 0.4 2.44e9 0 0 270)
vlo_qn lo_qn_src 0 dc 0 sin(0 0.4 2.44e9 0 0 180)
rlo_ip lo_ip_src lo_ip 50
rlo_qp lo_qp_src lo_qp 50
rlo_in lo_in_src lo_in 50
rlo_qn lo_qn_src lo_qn 50

* SETTLE holds the notch while the LO starts, released at 0.4 us
vsettle settle_src 0 pwl(0 {vdd_dig} 0.4u {vdd_dig} 0.402u 0)

.include frontend_pins.spice

.save v(rf_in) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
+ v(xdut.vcm) v(xdut.xch_i.bgp) v(xdut.xch_i.bgn) v(xdut.xch_q.bgp) v(xdut.xch_q.bgn)

.control
set wr_singlescale
set wr_vecnames
tran 10p 5.5u 0 10p
let bb_i = v(bb_ip) - v(bb_in)
let bb_q = v(bb_qp) - v(bb_qn)
let vcm = v(xdut.vcm)
let gate_i_p = v(xdut.xch_i.bgp)
let gate_i_n = v(xdut.xch_i.bgn)
let gate_q_p = v(xdut.xch_q.bgp)
let gate_q_n = v(xdut.xch_q.bgn)
wrdata twotone.txt v(rf_in) bb_i bb_q vcm gate_i_p gate_i_n gate_q_p gate_q_n
.endc

.end
