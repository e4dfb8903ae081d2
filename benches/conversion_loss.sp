Karif conversion loss: channel I switching, Gm pair and quad channel currents at the LO + offset tones

* Same drive and window as the model's mixer run, so the running gain here is the one the fit reads.
* It runs on the bench's copy of the schematic channel, which has a 0 V source in each Gm and quad
* drain. The sources give the drain terminal currents and the PSP instances their channel currents (ids).
.options reltol=1e-3

vdd vdd 0 {vdd}

* RF at the LNA output node, which sits at VDD through Ld; the tones start after the settle release
vrf_low rf_mid vdd dc 0 sin(0 14m 2.45e9 0.22u)
vrf_high rf_src rf_mid dc 0 sin(0 14m 2.465e9 0.22u)
rrf rf_src rfin 100

* LO, 0.4 V peak behind 50 ohm, into both limiters of the channel
vlo_p lo_p_src 0 dc 0 sin(0 0.4 2.44e9 0 0 90)
vlo_n lo_n_src 0 dc 0 sin(0 0.4 2.44e9 0 0 270)
rlo_p lo_p_src lo_p 50
rlo_n lo_n_src lo_n 50

vsettle settle_src 0 pwl(0 {vdd_dig} 0.2u {vdd_dig} 0.202u 0)

.include channel_pins.spice

.save v(xch.gp) v(xch.gn) v(xch.bgp) v(xch.bgn) v(bbp) v(bbn) v(vcm) v(lop) v(lon)
.save v(xch.xmixer.dp) v(xch.xmixer.dn)
.save @n.xch.xmixer.xmgp.nsg13_lv_nmos[ids] @n.xch.xmixer.xmgn.nsg13_lv_nmos[ids]
.save @n.xch.xmixer.xmq1.nsg13_lv_nmos[ids] @n.xch.xmixer.xmq2.nsg13_lv_nmos[ids]
.save @n.xch.xmixer.xmq3.nsg13_lv_nmos[ids] @n.xch.xmixer.xmq4.nsg13_lv_nmos[ids]
.save i(v.xch.xmixer.vdrain_p) i(v.xch.xmixer.vdrain_n)
.save i(v.xch.xmixer.vquad_1) i(v.xch.xmixer.vquad_2) i(v.xch.xmixer.vquad_3) i(v.xch.xmixer.vquad_4)

.control
set wr_singlescale
set wr_vecnames
tran 10p 0.45u 0 10p
let gm = v(xch.gp) - v(xch.gn)
let bb = v(bbp) - v(bbn)
let gate_p = v(xch.bgp)
let gate_n = v(xch.bgn)
let vcm = v(vcm)
let lop = v(lop)
let lon = v(lon)
let dp = v(xch.xmixer.dp)
let dn = v(xch.xmixer.dn)
let gm_p = @n.xch.xmixer.xmgp.nsg13_lv_nmos[ids]
let gm_n = @n.xch.xmixer.xmgn.nsg13_lv_nmos[ids]
let quad_1 = @n.xch.xmixer.xmq1.nsg13_lv_nmos[ids]
let quad_2 = @n.xch.xmixer.xmq2.nsg13_lv_nmos[ids]
let quad_3 = @n.xch.xmixer.xmq3.nsg13_lv_nmos[ids]
let quad_4 = @n.xch.xmixer.xmq4.nsg13_lv_nmos[ids]
let drain_p = i(v.xch.xmixer.vdrain_p)
let drain_n = i(v.xch.xmixer.vdrain_n)
let quad_drain_1 = i(v.xch.xmixer.vquad_1)
let quad_drain_2 = i(v.xch.xmixer.vquad_2)
let quad_drain_3 = i(v.xch.xmixer.vquad_3)
let quad_drain_4 = i(v.xch.xmixer.vquad_4)
wrdata conversion_loss.txt gm bb gate_p gate_n vcm lop lon dp dn gm_p gm_n quad_1 quad_2 quad_3 quad_4 drain_p drain_n quad_drain_1 quad_drain_2 quad_drain_3 quad_drain_4
.endc

.end
