* Whole front end with its references, control pins and baseband loads, shared by the benches.
* The including deck supplies VDD, the antenna port, the LO ports and the SETTLE source (settle_src).

vvddd vddd 0 {vdd_dig}

* bias references
iiref vdd iref 20u
riref vdd iref 10meg
inotch inotch 0 0.52u
rinotch inotch 0 100meg

* mode and control pins; test_mode=1 selects test mode
.param test_mode=0
vtest test_src 0 {vdd_dig*test_mode}
rtest test_src test 1k
rsettle settle_src settle 1k
* CLK at 44 MHz with 100 ps edges. RST_N is low at the operating point, so the .op, .ac and
* .noise decks see the mode and settle from the pins, and it releases at rst_release_ns in a
* transient; the settle hold of 16 cycles that follows ends before the 0.4 us settle release.
.param rst_release_ns=20
vclk clk_src 0 pulse(0 {vdd_dig} 5n 100p 100p 11.26n 22.727n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {rst_release_ns*1n} 0 {rst_release_ns*1n+100p} {vdd_dig})
rrst rst_src rst_n 1k
vtbus tbus_src 0 0.84
rtbus_p tbus_src tbus_p 50
rtbus_n tbus_src tbus_n 50

* baseband loads
cbb_ip bb_ip 0 1p
cbb_in bb_in 0 1p
cbb_qp bb_qp 0 1p
cbb_qn bb_qn 0 1p

* Newton's current test is 1 nA. RDEG carries no dc, and its kit model solves its current as an
* unknown of its own, which follows the baseband gates. Held to VCM by 2.3 Mohm beside the 55 mohm
* series resistors of their cap_cmim units, the gates round by nanovolts, some 10 to 100 pA in
* RDEG, so at the default 1 pA Newton converges only by chance.
.options abstol=1e-9

* test_control in kit cells has nodes between two series transistors that are both off while
* RST_N is low (the flops' reset stacks), held only by junction leakage. In that view every node
* gets 1 Tohm to ground, which moves a baseband gate by microvolts.
.if (control_view == 1)
.options rshunt=1e12
.endif

xdut rf_in lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn iref inotch settle test tbus_p tbus_n clk rst_n
+ vdd vddd 0 karif_rx
