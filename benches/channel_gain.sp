Karif channel_gain: frozen channel gain at 1 MHz, Gm gates to the baseband pins

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ib 20u
ing ng 0 0.26u
vcmsrc vcmsrc 0 0.8
rcm vcmsrc vcm 2k

* quad frozen through the limiter output resistance, LOP high
vlop lopsrc 0 {vdd}
vlon lonsrc 0 0
rlop lopsrc lop 300
rlon lonsrc lon 300

* receive mode, LNA output held at the supply through its load
rrf vdd rfin 300
ven_rx en_rx 0 {vdd}
ven_test en_test 0 0
vsettle settle 0 0
vtb tbsrc 0 {vdd-0.36}
rtbp tbsrc tbp 50
rtbn tbsrc tbn 50

* Gm gates driven differentially at baseband through caps far larger than C2 and CBYP
vgm gm_src 0 dc 0 ac 1
cgm_p gm_src xch.gp 10n
cgm_n xch.gn 0 10n

* baseband pads
cbbp bbp 0 1p
cbbn bbn 0 1p

xch rfin lop lon tbp tbn en_rx en_test settle ng ib bbp bbn vcm vdd vss channel

.control
ac lin 1 1e6 1e6
let gain = (v(bbp) - v(bbn)) / (v(xch.gp) - v(xch.gn))
let gain_db = db(gain)
print gain_db
.endc

.end
