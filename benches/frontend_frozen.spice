* Whole front end in receive mode with its LO quad frozen, shared by the small-signal benches.
* The including deck supplies VDD, the antenna port and the analyses.

vvddd vddd 0 {vdd_dig}

* LO ports terminated; each limiter's self-biased input is held at a rail, so the limiter drives
* its quad side to the other rail through its own output resistance. state=1 puts LOP high.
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

* mode and control pins; test_mode=1 selects test mode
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
