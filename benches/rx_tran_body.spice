* rx_tran and rx_tran_control, after control_view

.include ../spice/karif_rx.spice
* A looser reltol than the other benches runs three times faster. At typ it reads the gain
* 0.13 dB below a run at 1e-4 and the image rejection within 1.2 dB.
.options reltol=1e-3

* analog supply
vvdd vdd 0 {vdd}

* antenna port: -40 dBm available is 6.325 mV peak EMF behind 50 ohm
* The tone starts at 0.42 us, after the settle release, as a packet would. A tone already
* present at the release is held on the coupling caps as a differential dc that only the
* notch removes, and it unbalances the baseband stage for the whole window.
* A deck that includes this body may set rf_peak again after the include.
.param rf_peak=6.325m
vrf rf_src 0 dc 0 sin(0 {rf_peak} 2.441e9 0.42u)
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

.save v(rf_in) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(vdd) v(vddd) i(vvdd) i(vvddd)
+ v(xdut.vcm) v(xdut.xch_i.bgp) v(xdut.xch_i.bgn) v(xdut.xch_q.bgp) v(xdut.xch_q.bgn)

.control
set wr_singlescale
set wr_vecnames
tran 10p 1.5u 0 10p
let bb_i = v(bb_ip) - v(bb_in)
let bb_q = v(bb_qp) - v(bb_qn)
let idd = -i(vvdd)
let iddd = -i(vvddd)
let vcm = v(xdut.vcm)
let gate_i_p = v(xdut.xch_i.bgp)
let gate_i_n = v(xdut.xch_i.bgn)
let gate_q_p = v(xdut.xch_q.bgp)
let gate_q_n = v(xdut.xch_q.bgn)
wrdata rx_tran.txt v(rf_in) bb_i bb_q v(vdd) idd v(vddd) iddd vcm gate_i_p gate_i_n gate_q_p gate_q_n
.endc
