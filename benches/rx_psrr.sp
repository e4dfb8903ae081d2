Karif rx_psrr: 1 MHz supply ripple against conversion gain, LO quad frozen in each state

.include ../spice/karif_rx.spice

* supplies; the ripple goes on the analog supply
vvdd vdd 0 dc {vdd} ac 0
vvddd vddd 0 {vdd_dig}

* antenna port
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50

* LO ports terminated, quad frozen by holding each limiter's self-biased input at a rail
.param state=1
rlo_ip lo_ip 0 50
rlo_in lo_in 0 50
rlo_qp lo_qp 0 50
rlo_qn lo_qn 0 50
vfreeze_ip xdut.xlo_ip.in 0 {vdd*(1-state)}
vfreeze_in xdut.xlo_in.in 0 {vdd*state}
vfreeze_qp xdut.xlo_qp.in 0 {vdd*(1-state)}
vfreeze_qn xdut.xlo_qn.in 0 {vdd*state}

* bias references
iiref vdd iref 20u
riref vdd iref 10meg
inotch inotch 0 0.52u
rinotch inotch 0 100meg

* receive mode
vtest test_src 0 0
rtest test_src test 1k
vsettle settle_src 0 0
rsettle settle_src settle 1k
vclk clk_src 0 0
rclk clk_src clk 1k
vrst rst_src 0 {vdd_dig}
rrst rst_src rst_n 1k
vtbus tbus_src 0 0.84
rtbus_p tbus_src tbus_p 50
rtbus_n tbus_src tbus_n 50

* baseband loads
cbb_ip bb_ip 0 1p
cbb_in bb_in 0 1p
cbb_qp bb_qp 0 1p
cbb_qn bb_qn 0 1p

xdut rf_in lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn iref inotch settle test tbus_p tbus_n clk rst_n
+ vdd vddd 0 karif_rx

.control
set wr_singlescale
set wr_vecnames

* state 1: RF gain to the Gm inputs, frozen gain from them to baseband, then the ripple alone
ac lin 1 2.441e9 2.441e9
let gm_i = v(xdut.xch_i.xmixer.gp) - v(xdut.xch_i.xmixer.gn)
let gm_q = v(xdut.xch_q.xmixer.gp) - v(xdut.xch_q.xmixer.gn)
let pin = v(rf_in)
wrdata rx_psrr_rf_state1.txt gm_i gm_q pin
ac lin 1 1e6 1e6
let gm_i = v(xdut.xch_i.xmixer.gp) - v(xdut.xch_i.xmixer.gn)
let gm_q = v(xdut.xch_q.xmixer.gp) - v(xdut.xch_q.xmixer.gn)
let bb_i = v(bb_ip) - v(bb_in)
let bb_q = v(bb_qp) - v(bb_qn)
wrdata rx_psrr_baseband_state1.txt bb_i bb_q gm_i gm_q
alter vrf acmag=0
alter vvdd acmag=1
ac lin 1 1e6 1e6
let bb_i = v(bb_ip) - v(bb_in)
let bb_q = v(bb_qp) - v(bb_qn)
wrdata rx_psrr_supply_state1.txt bb_i bb_q

* state 2
alterparam state=0
reset
alter vrf acmag=1
alter vvdd acmag=0
ac lin 1 2.441e9 2.441e9
let gm_i = v(xdut.xch_i.xmixer.gp) - v(xdut.xch_i.xmixer.gn)
let gm_q = v(xdut.xch_q.xmixer.gp) - v(xdut.xch_q.xmixer.gn)
let pin = v(rf_in)
wrdata rx_psrr_rf_state2.txt gm_i gm_q pin
ac lin 1 1e6 1e6
let gm_i = v(xdut.xch_i.xmixer.gp) - v(xdut.xch_i.xmixer.gn)
let gm_q = v(xdut.xch_q.xmixer.gp) - v(xdut.xch_q.xmixer.gn)
let bb_i = v(bb_ip) - v(bb_in)
let bb_q = v(bb_qp) - v(bb_qn)
wrdata rx_psrr_baseband_state2.txt bb_i bb_q gm_i gm_q
alter vrf acmag=0
alter vvdd acmag=1
ac lin 1 1e6 1e6
let bb_i = v(bb_ip) - v(bb_in)
let bb_q = v(bb_qp) - v(bb_qn)
wrdata rx_psrr_supply_state2.txt bb_i bb_q
.endc

.end
