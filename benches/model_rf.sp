Karif model fit: RF gain to the Gm inputs and supply coupling, LO quad frozen in each state

.include ../spice/karif_rx.spice
* receive mode throughout, so the mode lines come from the stand-in
.param control_view=0
* analog supply, which carries the ripple
vvdd vdd 0 dc {vdd} ac 0

* antenna port
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50

.include frontend_pins.spice
.include frontend_frozen.spice

.control
set wr_singlescale
set wr_vecnames

* state 1: RF gain from the tone at LO + 1 MHz to the running fit's reading points, then the supply
ac lin 25 2.441e9 2.465e9
let gm_i = v(xdut.xch_i.gp) - v(xdut.xch_i.gn)
let gm_q = v(xdut.xch_q.gp) - v(xdut.xch_q.gn)
let pin = v(rf_in)
wrdata model_rf_state1.txt gm_i gm_q pin
alter vrf acmag=0
alter vvdd acmag=1
ac lin 1 1e6 1e6
let bb_i = v(bb_ip) - v(bb_in)
let bb_q = v(bb_qp) - v(bb_qn)
let supply = v(vdd)
wrdata model_supply_state1.txt bb_i bb_q supply

* state 2
alterparam state=0
reset
alter vrf acmag=1
alter vvdd acmag=0
ac lin 25 2.441e9 2.465e9
let gm_i = v(xdut.xch_i.gp) - v(xdut.xch_i.gn)
let gm_q = v(xdut.xch_q.gp) - v(xdut.xch_q.gn)
let pin = v(rf_in)
wrdata model_rf_state2.txt gm_i gm_q pin
alter vrf acmag=0
alter vvdd acmag=1
ac lin 1 1e6 1e6
let bb_i = v(bb_ip) - v(bb_in)
let bb_q = v(bb_qp) - v(bb_qn)
let supply = v(vdd)
wrdata model_supply_state2.txt bb_i bb_q supply
.endc

.end
