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

* Isolation is read at the LNA output, ahead of the notch, so the settle switches are closed. The
* baseband gates are then held by them rather than by the triode devices alone, which gmin
* stepping loses. Test mode runs first.
alterparam test_mode=1
reset
let vdig = @vvddd[dc]
alter vsettle dc=$&vdig
ac lin 1 2.45e9 2.45e9
let lna_out = v(xdut.lna_out)
let pin = v(rf_in)
wrdata rx_isolation_test.txt lna_out pin

alterparam test_mode=0
reset
let vdig = @vvddd[dc]
alter vsettle dc=$&vdig
ac lin 1 2.45e9 2.45e9
let lna_out = v(xdut.lna_out)
let pin = v(rf_in)
wrdata rx_isolation_receive.txt lna_out pin
.endc

.end
