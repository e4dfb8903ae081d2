Karif model fit: whole front end with both quads running, tones 5 and 25 MHz above a 2.44 GHz LO

* Each window is 200 ns, which holds whole cycles of both tones, both offsets and the LO.
* The first window reads the gains with both tones small. The 5 MHz tone is then raised
* by a second source in phase with the first, and the second window reads its compression
* from the Gm input to the gate and from the gate to the output, and the product at
* 2.425 GHz (2 f1 - f2) at the Gm input.
.include ../spice/karif_rx.spice
* receive mode throughout, so the mode lines come from the stand-in
.param control_view=0
.options reltol=1e-3

.param small_dbm=-45
.param large_dbm=-35
.param small_emf={sqrt(400 * pwr(10, (small_dbm - 30) / 10))}
.param step_emf={sqrt(400 * pwr(10, (large_dbm - 30) / 10)) - small_emf}

* analog supply
vvdd vdd 0 {vdd}

* antenna port, tones in series behind 50 ohm, started after the settle release
* The step starts 586.8 cycles after the small tone, so its phase of 288 degrees puts the two in phase.
vrf_low rf_src rf_step dc 0 sin(0 {small_emf} 2.445e9 0.21u)
vrf_step rf_step rf_high dc 0 sin(0 {step_emf} 2.445e9 0.45u 0 288)
vrf_high rf_high 0 dc 0 sin(0 {small_emf} 2.465e9 0.21u)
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

* SETTLE holds the notch while the LO starts, released at 0.2 us
vsettle settle_src 0 pwl(0 {vdd_dig} 0.2u {vdd_dig} 0.202u 0)

.include frontend_pins.spice

.save v(rf_in) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.vcm)
+ v(xdut.xch_i.gp) v(xdut.xch_i.gn) v(xdut.xch_q.gp) v(xdut.xch_q.gn)
+ v(xdut.xch_i.bgp) v(xdut.xch_i.bgn) v(xdut.xch_q.bgp) v(xdut.xch_q.bgn)

.control
set wr_singlescale
set wr_vecnames
tran 10p 0.7u 0 10p
let bb_i = v(bb_ip) - v(bb_in)
let bb_q = v(bb_qp) - v(bb_qn)
let gm_i = v(xdut.xch_i.gp) - v(xdut.xch_i.gn)
let gm_q = v(xdut.xch_q.gp) - v(xdut.xch_q.gn)
let gate_i = v(xdut.xch_i.bgp) - v(xdut.xch_i.bgn)
let gate_q = v(xdut.xch_q.bgp) - v(xdut.xch_q.bgn)
let vcm = v(xdut.vcm)
let gate_i_p = v(xdut.xch_i.bgp)
let gate_i_n = v(xdut.xch_i.bgn)
let gate_q_p = v(xdut.xch_q.bgp)
let gate_q_n = v(xdut.xch_q.bgn)
wrdata model_running.txt v(rf_in) gm_i gm_q gate_i gate_q bb_i bb_q vcm gate_i_p gate_i_n gate_q_p gate_q_n
.endc

.end
