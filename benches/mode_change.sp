Karif mode_change: receive, test and back to receive with the LO running, TBUS at both ends of its range

.include ../spice/karif_rx.spice
.options reltol=1e-3

* analog supply
vvdd vdd 0 {vdd}

* antenna pin on 50 ohm, no RF
rrf rf_in 0 50

* quadrature LO, 0.4 V peak behind 50 ohm, as in rx_tran
vlo_ip lo_ip_src 0 dc 0 sin(0 0.4 2.44e9 0 0 90)
vlo_qp lo_qp_src 0 dc 0 sin(0 0.4 2.44e9 0 0 0)
vlo_in lo_in_src 0 dc 0 sin(0 0.4 2.44e9 0 0 270)
vlo_qn lo_qn_src 0 dc 0 sin(0 0.4 2.44e9 0 0 180)
rlo_ip lo_ip_src lo_ip 50
rlo_qp lo_qp_src lo_qp 50
rlo_in lo_in_src lo_in 50
rlo_qn lo_qn_src lo_qn 50

* SETTLE from the pin covers the LO start only, so test_control alone sequences settle
* around both TEST changes
vsettle settle_src 0 pwl(0 {vdd_dig} 0.28u {vdd_dig} 0.282u 0)

.include frontend_pins.spice

* The extraction names the notch's inner nets xnotch_lpp and xnotch_lpn.
.save v(test) v(xdut.settle_sw) v(xdut.en_rx) v(xdut.en_test) v(xdut.vcm) v(inotch) v(vdd) v(tbus_p) v(tbus_n)
+ v(xdut.xch_i.bgp) v(xdut.xch_i.bgn) v(xdut.xch_i.mop) v(xdut.xch_i.mon)
+ v(xdut.xch_i.xnotch_lpp) v(xdut.xch_i.xnotch_lpn)
+ v(xdut.xch_q.bgp) v(xdut.xch_q.bgn) v(xdut.xch_q.mop) v(xdut.xch_q.mon)
+ v(xdut.xch_q.xnotch_lpp) v(xdut.xch_q.xnotch_lpn)

.control
set wr_singlescale
set wr_vecnames

* TEST rises at 0.3 us and falls at 0.8 us
* TBUS at the low and the high end of its range, 0.15 V either side of the receive-mode
* mixer output common mode with the LO running (0.805 V at typ)
foreach index 1 2
  reset
  set end = low
  let bus = 0.655
  if $index = 2
    set end = high
    let bus = 0.955
  end
  let vdig = @vvddd[dc]
  alter @vtest[pwl] = [ 0 0 0.3u 0 0.3001u $&vdig 0.8u $&vdig 0.8001u 0 ]
  alter vtbus dc=$&bus
  tran 10p 1.3u 0 10p
  let test = v(test)
  let settle = v(xdut.settle_sw)
  let en_rx = v(xdut.en_rx)
  let en_test = v(xdut.en_test)
  let vcm = v(xdut.vcm)
  let ng = v(inotch)
  let supply = v(vdd)
  let tbus_p = v(tbus_p)
  let tbus_n = v(tbus_n)
  let gate_i_p = v(xdut.xch_i.bgp)
  let gate_i_n = v(xdut.xch_i.bgn)
  let mixer_i_p = v(xdut.xch_i.mop)
  let mixer_i_n = v(xdut.xch_i.mon)
  let link_i_p = v(xdut.xch_i.xnotch_lpp)
  let link_i_n = v(xdut.xch_i.xnotch_lpn)
  let gate_q_p = v(xdut.xch_q.bgp)
  let gate_q_n = v(xdut.xch_q.bgn)
  let mixer_q_p = v(xdut.xch_q.mop)
  let mixer_q_n = v(xdut.xch_q.mon)
  let link_q_p = v(xdut.xch_q.xnotch_lpp)
  let link_q_n = v(xdut.xch_q.xnotch_lpn)
  wrdata mode_change_{$end}.txt test settle en_rx en_test vcm ng supply tbus_p tbus_n
  + gate_i_p gate_i_n mixer_i_p mixer_i_n link_i_p link_i_n
  + gate_q_p gate_q_n mixer_q_p mixer_q_n link_q_p link_q_n
end
.endc

.end
