Karif twotone_channel_input: impedance at the C2 input of channel I alone, LO quad frozen

vdd vdd 0 {vdd}

* unit ac current into the C2 input, held at VDD for dc through far more than the input's impedance
rdc vdd rfin 1meg
iprobe 0 rfin dc 0 ac 1

.include channel_pins.spice
.include channel_frozen.spice

.control
set wr_singlescale
set wr_vecnames
ac lin 7 2.4408e9 2.4414e9
let rf = v(rfin)
wrdata twotone_channel_input_state1.txt rf
alterparam state=0
reset
ac lin 7 2.4408e9 2.4414e9
let rf = v(rfin)
wrdata twotone_channel_input_state2.txt rf
.endc

.end
