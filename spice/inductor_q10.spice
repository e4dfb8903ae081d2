* Lumped inductor with Q = 10 at 2.44 GHz, for the three inductors outside the core
.subckt inductor_q10 a b l=1n
L1 a m {l}
* series loss fixed at the band centre; it also carries the dc drop of Ld
R1 m b {6.283185307*2.44e9*l/10}
.ends inductor_q10
