Karif rx_isolation: antenna pin to LNA output at 2.45 GHz in receive and test modes

.include ../spice/karif_rx.spice

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd_dig}

* antenna port
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50

* LO ports terminated, quad frozen in one state
rlo_ip lo_ip 0 50
rlo_in lo_in 0 50
rlo_qp lo_qp 0 50
rlo_qn lo_qn 0 50
vfreeze_ip xdut.xlo_ip.in 0 0
vfreeze_in xdut.xlo_in.in 0 {vdd}
vfreeze_qp xdut.xlo_qp.in 0 0
vfreeze_qn xdut.xlo_qn.in 0 {vdd}

* bias references
iiref vdd iref 20u
riref vdd iref 10meg
inotch inotch 0 0.52u
rinotch inotch 0 100meg

* mode pin, receive first
.param test_mode=0
vtest test_src 0 {vdd_dig*test_mode}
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
ac lin 1 2.45e9 2.45e9
let lna_out = v(xdut.lna_out)
let pin = v(rf_in)
wrdata rx_isolation_receive.txt lna_out pin
alterparam test_mode=1
reset
ac lin 1 2.45e9 2.45e9
let lna_out = v(xdut.lna_out)
let pin = v(rf_in)
wrdata rx_isolation_test.txt lna_out pin
.endc

.end
