Karif mode_change: receive, test and back to receive with the LO quad frozen, TBUS at both ends of its range

.include ../spice/karif_rx.spice
* the mode changes or is selected, so test_control runs in kit cells
.param control_view=1
.options reltol=1e-3

* analog supply
vvdd vdd 0 {vdd}

* antenna pin on 50 ohm, no RF
rrf rf_in 0 50

* LO quad frozen with LOP high and SETTLE low, so test_control alone sequences settle around
* both TEST changes. With the LO running, the timestep it needs makes the controller's kit cells
* cost about an hour a run.
.include frontend_frozen.spice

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

* The hold after reset release ends at 369 ns. TEST rises at 0.45 us and falls at 1.0 us.
* TBUS sits 0.15 V below and above the mixer output common mode of the operating point.
* SETTLE is high until 0.1 us, inside that hold, so the operating point has the baseband gates
* on their settle switches rather than on the triode devices alone, which gmin stepping loses.
let vdig = @vvddd[dc]
alter vsettle dc=$&vdig
op
let mixer_cm = (v(xdut.xch_i.mop) + v(xdut.xch_i.mon) + v(xdut.xch_q.mop) + v(xdut.xch_q.mon)) / 4
print mixer_cm
set mixer_cm_value = $&mixer_cm
foreach index 1 2
  reset
  set end = low
  let bus = $mixer_cm_value - 0.15
  if $index = 2
    set end = high
    let bus = $mixer_cm_value + 0.15
  end
  let vdig = @vvddd[dc]
  alter @vtest[pwl] = [ 0 0 0.45u 0 0.4501u $&vdig 1.0u $&vdig 1.0001u 0 ]
  alter @vsettle[pwl] = [ 0 $&vdig 0.1u $&vdig 0.1001u 0 ]
  alter vtbus dc=$&bus
  tran 50p 1.6u 0 1n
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
