Karif twotone_source: impedance at the LNA output, whole front end with its quads frozen

.include ../spice/karif_rx.spice
* receive mode throughout, so the mode lines come from the stand-in
.param control_view=0

* analog supply
vvdd vdd 0 {vdd}

* antenna port behind 50 ohm, quiet
vrf rf_src 0 dc 0
rrf rf_src rf_in 50

* unit ac current into the LNA output
iprobe 0 xdut.lna_out dc 0 ac 1

.include frontend_pins.spice
.include frontend_frozen.spice

.control
set wr_singlescale
set wr_vecnames
ac lin 7 2.4408e9 2.4414e9
let lna_out = v(xdut.lna_out)
wrdata twotone_source_state1.txt lna_out
alterparam state=0
reset
ac lin 7 2.4408e9 2.4414e9
let lna_out = v(xdut.lna_out)
wrdata twotone_source_state2.txt lna_out
.endc

.end
