Karif bias start-up on a supply ramp

.include ../spice/karif_rx.spice
* receive mode throughout, so the mode lines come from the stand-in
.param control_view=0

* supply ramp, 0 to vdd from 10 ns to 30 ns; op sees the dc value
vvdd vdd 0 dc {vdd} pwl(0 0 10n 0 30n {vdd})

* antenna and LO ports terminated, no LO
vrf rf_src 0 0
rrf rf_src rf_in 50
rlo_ip lo_ip 0 50
rlo_in lo_in 0 50
rlo_qp lo_qp 0 50
rlo_qn lo_qn 0 50

* references and control pins; the reference currents come up with the supply
vvddd vddd 0 {vdd_dig}
iiref vdd iref dc 20u pwl(0 0 10n 0 30n 20u)
riref vdd iref 10meg
inotch inotch 0 dc 0.52u pwl(0 0 10n 0 30n 0.52u)
rinotch inotch 0 100meg
vtest test 0 0
* settle switches closed, as after power-up
vsettle settle 0 {vdd_dig}
vclk clk 0 0
vrst rst_n 0 {vdd_dig}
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

.save v(vdd) v(xdut.ib_lna) v(xdut.ib_ch_i) v(xdut.vcm)

.control
set wr_singlescale
set wr_vecnames

* operating point at full supply, the level the ramp must reach
op
let ib_lna = v(xdut.ib_lna)
let ib_ch_i = v(xdut.ib_ch_i)
let vcm = v(xdut.vcm)
wrdata bias_startup_op.txt ib_lna ib_ch_i vcm

tran 0.5n 4u 0 0.5n
let ib_lna = v(xdut.ib_lna)
let ib_ch_i = v(xdut.ib_ch_i)
let vcm = v(xdut.vcm)
wrdata bias_startup.txt v(vdd) ib_lna ib_ch_i vcm
.endc

.end
