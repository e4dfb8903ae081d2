Karif notch corner, channel alone with the LO quad frozen

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ib 20u
ing ng 0 0.26u
vcmsrc vcmsrc 0 0.8
rcm vcmsrc vcm 2k

* quad frozen through the limiter output resistance
.param lostate=1
vlop lopsrc 0 {lostate*vdd}
vlon lonsrc 0 {(1-lostate)*vdd}
rlop lopsrc lop 300
rlon lonsrc lon 300

* receive mode, stimulus at the LNA output
vrf rfsrc vdd dc 0 ac 1
rrf rfsrc rfin 300
ven_rx en_rx 0 {vdd}
ven_test en_test 0 0
vsettle settle 0 0

* test bus parked near the mixer output common mode
vtb tbsrc 0 {vdd-0.36}
rtbp tbsrc tbp 50
rtbn tbsrc tbn 50

* baseband pads
cbbp bbp 0 1p
cbbn bbn 0 1p

* ac probes: a differential current into the baseband gates, and a current into NG
iinject xch.bgn xch.bgp dc 0 ac 0
ireplica 0 ng dc 0 ac 0

xch rfin lop lon tbp tbn en_rx en_test settle ng ib bbp bbn vcm vdd vss channel

.control
set wr_singlescale
set wr_vecnames

* state 1, LOP high
op
let replica_vsg_mv = (v(vcm) - v(ng)) * 1000
print replica_vsg_mv

* The notch resistance is the real part of each gate's admittance. At 100 Hz the
* coupling cap adds well under 1e-3 of it, and the figure holds after extraction,
* where device parameters are renumbered.
alter vrf acmag=0
alter iinject acmag=1
ac lin 1 100 100
let notch_ron_mohm = 1e-6 / real(2 / (v(xch.bgp) - v(xch.bgn)))
print notch_ron_mohm
set ron_plot = $curplot

* replica gm from its own diode impedance; overdrive as 2 I/gm of the six units
alter iinject acmag=0
alter ireplica acmag=1
ac lin 1 100 100
let replica_gm_us = real(1 / (v(ng) - v(vcm))) * 1e6
let replica_vov_mv = 2 * 0.26 / replica_gm_us * 1000
let triode_over_replica = 6 / ({$ron_plot}.notch_ron_mohm * replica_gm_us)
print replica_gm_us replica_vov_mv triode_over_replica

alter ireplica acmag=0
alter vrf acmag=1
ac dec 50 100 100e6
let h = (v(bbp)-v(bbn))/(v(xch.mop)-v(xch.mon))
let hre = real(h)
let him = imag(h)
wrdata notch_ac_state1.txt hre him
let hmag = abs(h)
meas ac h_1mhz_state1 find hmag at=1e6
let hcorner = h_1mhz_state1/sqrt(2)
meas ac fc_state1 when hmag=hcorner rise=1
let loss = db((v(xch.bgp)-v(xch.bgn))/(v(xch.mop)-v(xch.mon)))
meas ac loss_state1_db find loss at=1e6
let corner_state1_khz = fc_state1/1e3
print corner_state1_khz

* state 2, LON high
alterparam lostate=0
reset
ac dec 50 100 100e6
let h = (v(bbp)-v(bbn))/(v(xch.mop)-v(xch.mon))
let hre = real(h)
let him = imag(h)
wrdata notch_ac_state2.txt hre him
let hmag = abs(h)
meas ac h_1mhz_state2 find hmag at=1e6
let hcorner = h_1mhz_state2/sqrt(2)
meas ac fc_state2 when hmag=hcorner rise=1
let loss = db((v(xch.bgp)-v(xch.bgn))/(v(xch.mop)-v(xch.mon)))
meas ac loss_state2_db find loss at=1e6
let corner_state2_khz = fc_state2/1e3
print corner_state2_khz
.endc

.end
