Karif rx_s11: input match at the antenna pin, LO quad frozen

.include ../spice/karif_rx.spice

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd_dig}

* antenna port, 1 V EMF behind 50 ohm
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
ac lin 41 2.40e9 2.48e9
wrdata rx_s11_state1.txt v(rf_in) v(rf_src)
alterparam state=0
reset
ac lin 41 2.40e9 2.48e9
wrdata rx_s11_state2.txt v(rf_in) v(rf_src)
.endc

.end
