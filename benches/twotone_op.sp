Karif twotone_op: operating point of channel I in the whole front end, LO quad frozen in state 1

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
op
* node voltages, in mV
let lna_out_mv = v(xdut.lna_out) * 1000
let gm_gate_mv = v(xdut.xch_i.gp) * 1000
let gm_source_mv = v(xdut.xch_i.xmixer.tailp) * 1000
let quad_source_mv = v(xdut.xch_i.xmixer.dp) * 1000
let mixer_out_mv = v(xdut.xch_i.mop) * 1000
let vcm_mv = v(xdut.vcm) * 1000
let bb_source_mv = v(xdut.xch_i.xbb.sp) * 1000
let bb_out_mv = v(bb_ip) * 1000
print lna_out_mv gm_gate_mv gm_source_mv quad_source_mv mixer_out_mv vcm_mv bb_source_mv bb_out_mv

* Vds less Vdsat, Vgs less Vth and drain current of each device in channel I's signal path
let lna_input_margin_mv = (@n.xdut.xlna.xminput.nsg13_lv_nmos[vds] - @n.xdut.xlna.xminput.nsg13_lv_nmos[vdss]) * 1000
let lna_cascode_margin_mv = (@n.xdut.xlna.xmcascode.nsg13_lv_nmos[vds] - @n.xdut.xlna.xmcascode.nsg13_lv_nmos[vdss]) * 1000
let lna_overdrive_mv = (@n.xdut.xlna.xminput.nsg13_lv_nmos[vgs] - @n.xdut.xlna.xminput.nsg13_lv_nmos[vth]) * 1000
let lna_ua = @n.xdut.xlna.xminput.nsg13_lv_nmos[ids] * 1e6
let gm_tail_margin_mv = (@n.xdut.xch_i.xmixer.xmtailp.nsg13_lv_nmos[vds] - @n.xdut.xch_i.xmixer.xmtailp.nsg13_lv_nmos[vdss]) * 1000
let gm_margin_mv = (@n.xdut.xch_i.xmixer.xmgp.nsg13_lv_nmos[vds] - @n.xdut.xch_i.xmixer.xmgp.nsg13_lv_nmos[vdss]) * 1000
let gm_overdrive_mv = (@n.xdut.xch_i.xmixer.xmgp.nsg13_lv_nmos[vgs] - @n.xdut.xch_i.xmixer.xmgp.nsg13_lv_nmos[vth]) * 1000
let gm_ua = @n.xdut.xch_i.xmixer.xmgp.nsg13_lv_nmos[ids] * 1e6
let gm_ms = @n.xdut.xch_i.xmixer.xmgp.nsg13_lv_nmos[gm] * 1000
let quad_margin_mv = (@n.xdut.xch_i.xmixer.xmq3.nsg13_lv_nmos[vds] - @n.xdut.xch_i.xmixer.xmq3.nsg13_lv_nmos[vdss]) * 1000
let quad_overdrive_mv = (@n.xdut.xch_i.xmixer.xmq3.nsg13_lv_nmos[vgs] - @n.xdut.xch_i.xmixer.xmq3.nsg13_lv_nmos[vth]) * 1000
let bb_margin_mv = (@n.xdut.xch_i.xbb.xminp.nsg13_lv_nmos[vds] - @n.xdut.xch_i.xbb.xminp.nsg13_lv_nmos[vdss]) * 1000
let bb_overdrive_mv = (@n.xdut.xch_i.xbb.xminp.nsg13_lv_nmos[vgs] - @n.xdut.xch_i.xbb.xminp.nsg13_lv_nmos[vth]) * 1000
let bb_ua = @n.xdut.xch_i.xbb.xminp.nsg13_lv_nmos[ids] * 1e6
let bb_ms = @n.xdut.xch_i.xbb.xminp.nsg13_lv_nmos[gm] * 1000
let bb_tail_margin_mv = (@n.xdut.xch_i.xbb.xmtp.nsg13_lv_nmos[vds] - @n.xdut.xch_i.xbb.xmtp.nsg13_lv_nmos[vdss]) * 1000
print lna_input_margin_mv lna_cascode_margin_mv lna_overdrive_mv lna_ua
print gm_tail_margin_mv gm_margin_mv gm_overdrive_mv gm_ua gm_ms
print quad_margin_mv quad_overdrive_mv
print bb_margin_mv bb_overdrive_mv bb_ua bb_ms bb_tail_margin_mv
.endc

.end
