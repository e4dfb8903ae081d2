lo_limiter start-up on a supply ramp

.options method=gear reltol=1e-4 interp

* supply ramp, 0 to vdd from 10 ns to 30 ns
* start-up time is taken from the ramp end at 30 ns
vsupply supply 0 pwl(0 0 10n 0 30n {vdd})
rsupply supply vdd 1

* LO phase through 50 ohm
vlo lo_src 0 dc 0 sin(0 0.25 2.48g)
rlo lo_src lo 50

xdut lo out vdd 0 lo_limiter

* one side of the quad
xquad_a drain_a out source_a 0 sg13_lv_nmos w=40u l=0.13u ng=16
xquad_b drain_b out source_b 0 sg13_lv_nmos w=40u l=0.13u ng=16

* quad dc levels, following the ramp
* The drains sit at 0.83 V and the sources at 0.54 V at 1.2 V, the mixer's levels
* with its LO frozen, and both scale with the supply.
edrain_a drain_a 0 vdd 0 0.695
edrain_b drain_b 0 vdd 0 0.695
esource_a source_a 0 vdd 0 0.446
esource_b source_b 0 vdd 0 0.446

* LO line as extracted with the channel, with karif_rx's 20 fF
* Its 5.2 fF to the opposite phase counts twice, since that phase swings the other way.
cwire out 0 58.7f

.save v(vdd) v(out)
.tran 5p 160n 0 5p

.control
set wr_singlescale
set wr_vecnames
run
wrdata lo_startup.txt v(vdd) v(out)

* rough check: OUT starts high, so its first fall below 10% marks switching
let supply_end = v(vdd)[length(v(vdd)) - 1]
let low_level = 0.1 * supply_end
meas tran out_low_first when v(out)=$&low_level fall=1 td=30n
let startup_rough_ns = (out_low_first - 30e-9) * 1e9
print startup_rough_ns
meas tran out_min_late min v(out) from=150n to=160n
meas tran out_max_late max v(out) from=150n to=160n
.endc

.end
