* LO ports and SETTLE of the small-signal benches, with the LO quad frozen.
* Each limiter's self-biased input is held at a rail, so the limiter drives its quad side to the
* other rail through its own output resistance. state=1 puts LOP high.

.param state=1
rlo_ip lo_ip 0 50
rlo_in lo_in 0 50
rlo_qp lo_qp 0 50
rlo_qn lo_qn 0 50
vfreeze_ip xdut.xlo_ip.in 0 {vdd*(1-state)}
vfreeze_in xdut.xlo_in.in 0 {vdd*state}
vfreeze_qp xdut.xlo_qp.in 0 {vdd*(1-state)}
vfreeze_qn xdut.xlo_qn.in 0 {vdd*state}

* settle switches open
vsettle settle_src 0 0
