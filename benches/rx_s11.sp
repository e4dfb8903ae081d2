Karif rx_s11: input match at the antenna pin, LO quad frozen

.include ../spice/karif_rx.spice
* receive mode throughout, so the mode lines come from the stand-in
.param control_view=0
* analog supply
vvdd vdd 0 {vdd}

* antenna port, 1 V EMF behind 50 ohm
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50

.include frontend_pins.spice
.include frontend_frozen.spice

.control
set wr_singlescale
set wr_vecnames

* The match is read at the antenna pin, ahead of the notch, so the settle switches are closed. The
* baseband gates are then held by them rather than by the triode devices alone, which gmin
* stepping loses (with the LNA replica slip it did so at slow_cold). S11 moves by under 0.005 dB.
let vdig = @vvddd[dc]
alter vsettle dc=$&vdig
ac lin 41 2.40e9 2.48e9
wrdata rx_s11_state1.txt v(rf_in) v(rf_src)
alterparam state=0
reset
let vdig = @vvddd[dc]
alter vsettle dc=$&vdig
ac lin 41 2.40e9 2.48e9
wrdata rx_s11_state2.txt v(rf_in) v(rf_src)
.endc

.end
