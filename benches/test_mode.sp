Karif test_mode: notch corner and in-band gain read through TBUS, against receive mode

.include ../spice/karif_rx.spice
* the mode changes or is selected, so test_control runs in kit cells
.param control_view=1

* analog supply
vvdd vdd 0 {vdd}

* antenna pin parked on the tester's 50 ohm
rrf rf_in 0 50

* Tester drive as a Norton source: 10 mA of differential current into the TBUS pins is a
* 1 V differential EMF behind the two 50 ohm resistors of frontend_pins, which hold the dc.
itbus tbus_n tbus_p dc 0 ac 0

* receive-mode probes, a differential current into each channel's mixer outputs
imix_i xdut.xch_i.mon xdut.xch_i.mop dc 0 ac 0
imix_q xdut.xch_q.mon xdut.xch_q.mop dc 0 ac 0

.include frontend_pins.spice
.include frontend_frozen.spice

.control
set wr_singlescale
set wr_vecnames

* test mode, as the tester reads it
alterparam test_mode=1
reset
op
let tbus_dc = v(tbus_p)
print tbus_dc v(xdut.vcm) v(xdut.en_test) v(xdut.en_rx)
alter itbus acmag=10m
ac dec 50 100 10e6
let tbus_emf = unitvec(length(frequency))
let bb_i = v(bb_ip) - v(bb_in)
let bb_q = v(bb_qp) - v(bb_qn)
let pins = v(tbus_p) - v(tbus_n)
wrdata test_mode_test.txt bb_i bb_q tbus_emf pins

* receive mode, from the mixer outputs as the notch bench reads it
alterparam test_mode=0
reset
op
let mixer_cm_i = (v(xdut.xch_i.mop) + v(xdut.xch_i.mon)) / 2
print mixer_cm_i v(xdut.vcm) v(xdut.en_test) v(xdut.en_rx)
alter imix_i acmag=1m
alter imix_q acmag=1m
ac dec 50 100 10e6
let bb_i = v(bb_ip) - v(bb_in)
let bb_q = v(bb_qp) - v(bb_qn)
let mixer_i = v(xdut.xch_i.mop) - v(xdut.xch_i.mon)
let mixer_q = v(xdut.xch_q.mop) - v(xdut.xch_q.mon)
wrdata test_mode_receive.txt bb_i bb_q mixer_i mixer_q
.endc

.end
