bias VCM follower loop gain

.options method=gear reltol=1e-4

.include ../spice/karif_rx.spice
* receive mode throughout, so the mode lines come from the stand-in
.param control_view=0

* The loop is opened inside the whole front end, so VCM carries both channels' notch
* replicas, triode devices, settle switches and wells, and the bias lines carry the
* LNA and mixer references, exactly as built. The quad is frozen and settle is open.
vvdd vdd 0 {vdd}
vrf rf_src 0 0
rrf rf_src rf_in 50

.include frontend_pins.spice
.include frontend_frozen.spice

* Middlebrook double injection at the MF2 gate
* FB and the MF2 gate are one node in the cell, so the series source in the gate
* lead is replaced by the currents it would add at the gate and drain of MF2.
* Two copies of MF2 follow FB and VCM through ideal buffers. Copy a carries the
* series source and copy b does not; the difference of their currents is drawn
* from FB and VCM, and it cancels at dc. Copy b's gate current is the current
* into the MF2 gate under current injection.
efollow_gate_a gate_a_copy 0 xdut.xbias.fb 0 1
vgate_a gate_a_copy gate_a_sense 0
vseries gate_a gate_a_sense dc 0 ac 0
efollow_drain_a drain_a_copy 0 xdut.vcm 0 1
vdrain_a drain_a_copy drain_a 0
xpass_a drain_a gate_a vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

efollow_gate_b gate_b_copy 0 xdut.xbias.fb 0 1
vgate_b gate_b_copy gate_b 0
efollow_drain_b drain_b_copy 0 xdut.vcm 0 1
vdrain_b drain_b_copy drain_b 0
xpass_b drain_b gate_b vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

fgate_a xdut.xbias.fb 0 vgate_a 1
fgate_b 0 xdut.xbias.fb vgate_b 1
fdrain_a xdut.vcm 0 vdrain_a 1
fdrain_b 0 xdut.vcm vdrain_b 1

ishunt 0 xdut.xbias.fb dc 0 ac 0

.control
op
print v(xdut.vcm) v(xdut.xbias.fb)

* copies of MF2 against the cell
let pass_current = @n.xdut.xbias.xmf2.nsg13_lv_pmos[ids]
let pass_cap = @n.xdut.xbias.xmf2.nsg13_lv_pmos[cgg]
let copy_error = abs(@n.xpass_a.nsg13_lv_pmos[ids] / pass_current - 1) + abs(@n.xpass_b.nsg13_lv_pmos[ids] / pass_current - 1)
let copy_error = copy_error + abs(@n.xpass_a.nsg13_lv_pmos[cgg] / pass_cap - 1) + abs(@n.xpass_b.nsg13_lv_pmos[cgg] / pass_cap - 1)
print copy_error
* Stop before anything is written, so that a resized MF2 fails the row instead
* of giving a margin for the wrong device.
if copy_error > 1e-6
  echo "error: the copies of MF2 no longer match the cell, so no loop gain is written"
  quit
end

* voltage injection
alter vseries acmag=1
ac dec 40 1k 10g
let v_return = v(xdut.xbias.fb)
let v_forward = v(gate_a)
let t_voltage = -v_return / v_forward
set voltage_plot = $curplot

* current injection
alter vseries acmag=0
alter ishunt acmag=1
ac dec 40 1k 10g
let i_forward = i(vgate_b)
let i_return = 1 - i_forward

* T = -(returned/injected), positive at low frequency for negative feedback
let t_voltage = {$voltage_plot}.t_voltage
let t_current = i_return / i_forward
let loop_gain = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)

set wr_singlescale
set wr_vecnames
wrdata vcm_loop.txt loop_gain

let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac crossover_hz when loop_mag=1 fall=1
meas ac phase_at_crossover find loop_phase at=crossover_hz
let phase_margin_check_deg = 180 + phase_at_crossover
let crossover_check_mhz = crossover_hz / 1e6
let loop_gain_dc = loop_mag[0]
print crossover_check_mhz phase_margin_check_deg loop_gain_dc
.endc

.end
