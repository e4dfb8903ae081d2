Karif headroom: Vds minus Vdsat of every saturated device, LO quad frozen in each state

.include ../spice/karif_rx.spice
* receive mode throughout, so the mode lines come from the stand-in
.param control_view=0

* analog supply
vvdd vdd 0 {vdd}

* antenna port
vrf rf_src 0 dc 0
rrf rf_src rf_in 50

.include frontend_pins.spice
.include frontend_frozen.spice

.control
* MF2, the VCM pass device, runs in triode at 1.08 V by design and is left out
define lesser(a, b) (a + b - abs(a - b)) / 2

* state 1, LOP high: MQ1 and MQ3 conduct
op
let lna_input_mv = (abs(@n.xdut.xlna.xminput.nsg13_lv_nmos[vds]) - abs(@n.xdut.xlna.xminput.nsg13_lv_nmos[vdss])) * 1000
let lna_cascode_mv = (abs(@n.xdut.xlna.xmcascode.nsg13_lv_nmos[vds]) - abs(@n.xdut.xlna.xmcascode.nsg13_lv_nmos[vdss])) * 1000
let tail_mv = (abs(@n.xdut.xch_i.xmixer.xmtailp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xch_i.xmixer.xmtailp.nsg13_lv_nmos[vdss])) * 1000
let tail_mv = lesser(tail_mv, (abs(@n.xdut.xch_i.xmixer.xmtailn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xch_i.xmixer.xmtailn.nsg13_lv_nmos[vdss])) * 1000)
let gm_pair_mv = (abs(@n.xdut.xch_i.xmixer.xmgp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xch_i.xmixer.xmgp.nsg13_lv_nmos[vdss])) * 1000
let gm_pair_mv = lesser(gm_pair_mv, (abs(@n.xdut.xch_i.xmixer.xmgn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xch_i.xmixer.xmgn.nsg13_lv_nmos[vdss])) * 1000)
let quad_mv = (abs(@n.xdut.xch_i.xmixer.xmq1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xch_i.xmixer.xmq1.nsg13_lv_nmos[vdss])) * 1000
let quad_mv = lesser(quad_mv, (abs(@n.xdut.xch_i.xmixer.xmq3.nsg13_lv_nmos[vds]) - abs(@n.xdut.xch_i.xmixer.xmq3.nsg13_lv_nmos[vdss])) * 1000)
let baseband_pair_mv = (abs(@n.xdut.xch_i.xbb.xminp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xch_i.xbb.xminp.nsg13_lv_nmos[vdss])) * 1000
let baseband_pair_mv = lesser(baseband_pair_mv, (abs(@n.xdut.xch_i.xbb.xminn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xch_i.xbb.xminn.nsg13_lv_nmos[vdss])) * 1000)
let baseband_tail_mv = (abs(@n.xdut.xch_i.xbb.xmtp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xch_i.xbb.xmtp.nsg13_lv_nmos[vdss])) * 1000
let baseband_tail_mv = lesser(baseband_tail_mv, (abs(@n.xdut.xch_i.xbb.xmtn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xch_i.xbb.xmtn.nsg13_lv_nmos[vdss])) * 1000)
let follower_mv = (abs(@n.xdut.xbias.xmf1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmf1.nsg13_lv_pmos[vdss])) * 1000
let follower_mv = lesser(follower_mv, (abs(@n.xdut.xbias.xmn2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmn2.nsg13_lv_nmos[vdss])) * 1000)
let core_mv = (abs(@n.xdut.xbias.xmb2_1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmb2_1.nsg13_lv_nmos[vdss])) * 1000
let core_mv = lesser(core_mv, (abs(@n.xdut.xbias.xmp6.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmp6.nsg13_lv_pmos[vdss])) * 1000)
let state1_mv = lna_input_mv
let state1_mv = lesser(state1_mv, lna_cascode_mv)
let state1_mv = lesser(state1_mv, tail_mv)
let state1_mv = lesser(state1_mv, gm_pair_mv)
let state1_mv = lesser(state1_mv, quad_mv)
let state1_mv = lesser(state1_mv, baseband_pair_mv)
let state1_mv = lesser(state1_mv, baseband_tail_mv)
let state1_mv = lesser(state1_mv, follower_mv)
let state1_mv = lesser(state1_mv, core_mv)
print lna_input_mv lna_cascode_mv tail_mv gm_pair_mv quad_mv baseband_pair_mv baseband_tail_mv follower_mv core_mv
set state1_plot = $curplot

* state 2, LON high: MQ2 and MQ4 conduct
alterparam state=0
reset
op
let quad2_mv = (abs(@n.xdut.xch_i.xmixer.xmq2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xch_i.xmixer.xmq2.nsg13_lv_nmos[vdss])) * 1000
let quad2_mv = lesser(quad2_mv, (abs(@n.xdut.xch_i.xmixer.xmq4.nsg13_lv_nmos[vds]) - abs(@n.xdut.xch_i.xmixer.xmq4.nsg13_lv_nmos[vdss])) * 1000)
let gm_pair2_mv = (abs(@n.xdut.xch_i.xmixer.xmgp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xch_i.xmixer.xmgp.nsg13_lv_nmos[vdss])) * 1000
let gm_pair2_mv = lesser(gm_pair2_mv, (abs(@n.xdut.xch_i.xmixer.xmgn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xch_i.xmixer.xmgn.nsg13_lv_nmos[vdss])) * 1000)
print quad2_mv gm_pair2_mv
let min_margin_mv = lesser({$state1_plot}.state1_mv, quad2_mv)
let min_margin_mv = lesser(min_margin_mv, gm_pair2_mv)
print min_margin_mv
.endc

.end
