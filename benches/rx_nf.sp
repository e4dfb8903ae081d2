Karif rx_nf: noise figure estimate, antenna pin to the Gm input at RF, then the channel with its quad frozen

.include ../spice/karif_rx.spice
* receive mode throughout, so the mode lines come from the stand-in
.param control_view=0
* analog supply
vvdd vdd 0 {vdd}

* antenna port; the source resistor is noiseless and its noise at 290 K is added by the measurement
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50 noisy=0

.include frontend_pins.spice
.include frontend_frozen.spice

* Gm input drive for the baseband run. Both caps are a negligible 1 fF during the RF run. For
* the baseband run they become 10 nF, so that each Gm gate sees at 1 MHz the low impedance that
* C2 with the LNA output, and the bypass cap, give it at RF. Without them the gate-bias network's
* noise reaches one gate only and reads as input noise that the mixer never sees at RF.
.param drive_cap=1f
vgm gm_src 0 dc 0 ac 0
cgm_p gm_src xdut.xch_i.gp {drive_cap}
cgm_n xdut.xch_i.gn 0 {drive_cap}

.control
set wr_singlescale
set wr_vecnames

* RF stage: antenna pin to the Gm input of channel I, 1 MHz above the LO
noise v(xdut.xch_i.gp, xdut.xch_i.gn) vrf lin 1 2.441e9 2.441e9 1
wrdata rx_nf_front_noise.txt onoise_spectrum
print all > rx_nf_front_parts.txt
ac lin 1 2.441e9 2.441e9
let gm_in = v(xdut.xch_i.gp) - v(xdut.xch_i.gn)
let emf = v(rf_src)
wrdata rx_nf_front_gain.txt gm_in emf

* baseband at 1 MHz, quad frozen in each state
alterparam drive_cap=10n
reset
alter vrf acmag=0
alter vgm acmag=1
noise v(bb_ip, bb_in) vgm lin 1 1e6 1e6
wrdata rx_nf_state1_noise.txt onoise_spectrum
ac lin 1 1e6 1e6
let bb = v(bb_ip) - v(bb_in)
let gm_in = v(xdut.xch_i.gp) - v(xdut.xch_i.gn)
wrdata rx_nf_state1_gain.txt bb gm_in

alterparam state=0
reset
alter vrf acmag=0
alter vgm acmag=1
noise v(bb_ip, bb_in) vgm lin 1 1e6 1e6
wrdata rx_nf_state2_noise.txt onoise_spectrum
ac lin 1 1e6 1e6
let bb = v(bb_ip) - v(bb_in)
let gm_in = v(xdut.xch_i.gp) - v(xdut.xch_i.gn)
wrdata rx_nf_state2_gain.txt bb gm_in
.endc

.end
