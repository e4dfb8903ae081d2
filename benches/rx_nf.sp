Karif rx_nf: noise figure estimate, antenna pin to the Gm input at RF, then the channel with its quad frozen

.include ../spice/karif_rx.spice

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd_dig}

* antenna port; the source resistor is noiseless and its noise at 290 K is added by the measurement
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50 noisy=0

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

* receive mode
iiref vdd iref 20u
riref vdd iref 10meg
inotch inotch 0 0.52u
rinotch inotch 0 100meg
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
cbb_ip bb_ip 0 1p
cbb_in bb_in 0 1p
cbb_qp bb_qp 0 1p
cbb_qn bb_qn 0 1p
xdut rf_in lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn iref inotch settle test tbus_p tbus_n clk rst_n
+ vdd vddd 0 karif_rx

* Gm input drive for the baseband run. Both caps are a negligible 1 fF during the RF run. For
* the baseband run they become 10 nF, so that each Gm gate sees at 1 MHz the low impedance that
* C2 with the LNA output, and the bypass cap, give it at RF. Without them the gate-bias network's
* noise reaches one gate only and reads as input noise that the mixer never sees at RF.
.param drive_cap=1f
vgm gm_src 0 dc 0 ac 0
cgm_p gm_src xdut.xch_i.xmixer.gp {drive_cap}
cgm_n xdut.xch_i.xmixer.gn 0 {drive_cap}

.control
set wr_singlescale
set wr_vecnames

* RF stage: antenna pin to the Gm input of channel I, 1 MHz above the LO
noise v(xdut.xch_i.xmixer.gp, xdut.xch_i.xmixer.gn) vrf lin 1 2.441e9 2.441e9 1
wrdata rx_nf_front_noise.txt onoise_spectrum
print all > rx_nf_front_parts.txt
ac lin 1 2.441e9 2.441e9
let gm_in = v(xdut.xch_i.xmixer.gp) - v(xdut.xch_i.xmixer.gn)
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
let gm_in = v(xdut.xch_i.xmixer.gp) - v(xdut.xch_i.xmixer.gn)
wrdata rx_nf_state1_gain.txt bb gm_in

alterparam state=0
reset
alter vrf acmag=0
alter vgm acmag=1
noise v(bb_ip, bb_in) vgm lin 1 1e6 1e6
wrdata rx_nf_state2_noise.txt onoise_spectrum
ac lin 1 1e6 1e6
let bb = v(bb_ip) - v(bb_in)
let gm_in = v(xdut.xch_i.xmixer.gp) - v(xdut.xch_i.xmixer.gn)
wrdata rx_nf_state2_gain.txt bb gm_in
.endc

.end
