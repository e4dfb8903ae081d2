Karif model alone: two tones 1.0 and 1.2 MHz above a 2.44 GHz LO, then one tone

* model_card.spice is written by the fit in the run folder, beside karif_rx.osdi
.include model_card.spice

* tone_dbm is the available power of each tone; tones=1 drops the 1.2 MHz tone
.param tone_dbm=-40
.param tones=2
.param high_tone_on={tones - 1}
.param tone_emf={sqrt(400 * pwr(10, (tone_dbm - 30) / 10))}

vvdd vdd 0 {vdd}

* antenna port, tones in series behind 50 ohm
vrf_low rf_src rf_mid dc 0 sin(0 {tone_emf} 2.441e9)
vrf_high rf_mid 0 dc 0 sin(0 {tone_emf * high_tone_on} 2.4412e9)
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

nrx rf_in lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn vdd 0 karif_fit

cbb_ip bb_ip 0 1p
cbb_in bb_in 0 1p
cbb_qp bb_qp 0 1p
cbb_qn bb_qn 0 1p

.control
pre_osdi karif_rx.osdi
set wr_singlescale
set wr_vecnames

* A 5 ps step keeps the commutation edges sharp enough that the gain reads within
* 0.01 dB of 2/pi; at 20 ps it reads 0.06 dB high.
tran 5p 5.5u 0 5p
let bb_i = v(bb_ip) - v(bb_in)
let bb_q = v(bb_qp) - v(bb_qn)
wrdata model_twotone_40.txt v(rf_in) bb_i bb_q

alterparam tone_dbm=-35
reset
tran 5p 5.5u 0 5p
let bb_i = v(bb_ip) - v(bb_in)
let bb_q = v(bb_qp) - v(bb_qn)
wrdata model_twotone_35.txt v(rf_in) bb_i bb_q

* one tone at -40 dBm for the conversion gain and the floor in the product bins
alterparam tone_dbm=-40
alterparam tones=1
reset
tran 5p 5.5u 0 5p
let bb_i = v(bb_ip) - v(bb_in)
let bb_q = v(bb_qp) - v(bb_qn)
wrdata model_onetone_40.txt v(rf_in) bb_i bb_q
.endc

.end
