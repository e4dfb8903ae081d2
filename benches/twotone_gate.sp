Karif twotone_gate: whole front end, one tone 1 MHz above a 2.44 GHz LO, RF tone at the Gm gates

.include ../spice/karif_rx.spice
* receive mode throughout, so the mode lines come from the stand-in
.param control_view=0
.options reltol=1e-3

.param tone_dbm=-40
.param tone_emf={sqrt(400 * pwr(10, (tone_dbm - 30) / 10))}

vvdd vdd 0 {vdd}

* antenna port; the tone starts after the settle release, as in twotone.sp
vrf rf_src 0 dc 0 sin(0 {tone_emf} 2.441e9 0.42u)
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

.save v(rf_in) v(xdut.lna_out) v(xdut.xch_i.gp) v(xdut.xch_i.gn) v(xdut.xch_q.gp) v(xdut.xch_q.gn)
+ v(bb_ip) v(bb_in)

.control
set wr_singlescale
set wr_vecnames
tran 10p 1.5u 0 10p
let lna_out = v(xdut.lna_out)
let gm_i = v(xdut.xch_i.gp) - v(xdut.xch_i.gn)
let gm_q = v(xdut.xch_q.gp) - v(xdut.xch_q.gn)
let bb_i = v(bb_ip) - v(bb_in)
wrdata twotone_gate.txt v(rf_in) lna_out gm_i gm_q bb_i
.endc

.end
