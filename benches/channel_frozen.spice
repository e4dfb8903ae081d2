* LO quad of the lone channel frozen through its limiters, as frontend_frozen.spice does.
* state=1 puts LOP high.

.param state=1
rlo_p lo_p 0 50
rlo_n lo_n 0 50
vfreeze_p xlo_p.in 0 {vdd*(1-state)}
vfreeze_n xlo_n.in 0 {vdd*state}

* settle switches open
vsettle settle_src 0 0
