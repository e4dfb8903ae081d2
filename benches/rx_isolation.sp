Karif rx_isolation: antenna pin to LNA output at 2.45 GHz in receive and test modes

.include ../spice/karif_rx.spice
* the mode changes or is selected, so test_control runs in kit cells
.param control_view=1

* analog supply
vvdd vdd 0 {vdd}

* antenna port
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50

.include frontend_pins.spice
.include frontend_frozen.spice

.control
set wr_singlescale
set wr_vecnames

* test mode first, the order in which both operating points converged at every corner
alterparam test_mode=1
reset
ac lin 1 2.45e9 2.45e9
let lna_out = v(xdut.lna_out)
let pin = v(rf_in)
wrdata rx_isolation_test.txt lna_out pin

alterparam test_mode=0
reset
ac lin 1 2.45e9 2.45e9
let lna_out = v(xdut.lna_out)
let pin = v(rf_in)
wrdata rx_isolation_receive.txt lna_out pin
.endc

.end
