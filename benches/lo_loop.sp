lo_limiter self-bias loop gain

.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* LO port terminated as in use, source at ac zero
vlo lo_src 0 dc 0
rlo lo_src lo 50

xdut lo out vdd 0 lo_limiter

* one side of the quad with its dc levels
xquad_a drain_a out source_a 0 sg13_lv_nmos w=40u l=0.13u ng=16
xquad_b drain_b out source_b 0 sg13_lv_nmos w=40u l=0.13u ng=16
edrain_a drain_a 0 vdd 0 0.695
edrain_b drain_b 0 vdd 0 0.695
esource_a source_a 0 vdd 0 0.446
esource_b source_b 0 vdd 0 0.446

* estimated wire load
cwire out 0 20f

* Middlebrook double injection at the x1 end of the feedback resistor
* The loop lies inside the cell, so the series voltage injection is made as its
* Norton equivalent, a current source across the resistor, where 1 A stands for
* r_feedback volts in series. Its 0.1 uA dc part measures r_feedback, because no
* other dc path reaches the input node.
iseries xdut.x1 xdut.in dc 0.1u ac 1
ishunt 0 xdut.x1 dc 0 ac 0

.control
op
let r_feedback = (v(xdut.in) - v(xdut.x1)) / 0.1u
print r_feedback v(xdut.in) v(xdut.x1)
set bias_plot = $curplot

* voltage injection
ac dec 40 10k 50g
let v_return = v(xdut.x1)
let v_forward = v(xdut.x1) + {$bias_plot}.r_feedback
let t_voltage = -v_return / v_forward
set voltage_plot = $curplot

* current injection
alter iseries acmag=0
alter ishunt acmag=1
ac dec 40 10k 50g
let i_forward = (v(xdut.x1) - v(xdut.in)) / {$bias_plot}.r_feedback
let i_return = 1 - i_forward

* T = -(returned/injected), positive at low frequency for negative feedback
let t_voltage = {$voltage_plot}.t_voltage
let t_current = i_return / i_forward
let loop_gain = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)

set wr_singlescale
set wr_vecnames
wrdata lo_loop.txt loop_gain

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
