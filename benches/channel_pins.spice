* Channel I alone as it sits in karif_rx, with its two LO limiters and the bias block.
* The including deck supplies VDD, the RF source at rfin, the limiter inputs lo_p and lo_n, and settle_src.

* bias references; one channel's notch replicas take half of INOTCH
iiref vdd iref 20u
riref vdd iref 10meg
inotch inotch 0 0.26u
rinotch inotch 0 100meg
xbias iref ib_lna ib_ch_i ib_ch_q vcm vdd 0 bias
* The LNA and channel Q bias outputs end in diodes the size of the references they feed,
* so the mirrors sit at their own operating points.
xref_lna ib_lna ib_lna 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
xref_q ib_ch_q ib_ch_q 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1
cw_vcm vcm 0 50f
cw_inotch inotch 0 50f

* receive mode, test bus parked at the mixer output common mode
ven_rx en_rx 0 {vdd_dig}
ven_test en_test 0 0
rsettle settle_src settle 1k
vtbus tbus_src 0 0.84
rtbus_p tbus_src tbus_p 50
rtbus_n tbus_src tbus_n 50

* LO limiters and their lines to the quad
xlo_p lo_p lop vdd 0 lo_limiter
xlo_n lo_n lon vdd 0 lo_limiter
cw_lop lop 0 20f
cw_lon lon 0 20f

* baseband loads
cbb_p bbp 0 1p
cbb_n bbn 0 1p

* Newton's current test, as in frontend_pins.spice
.options abstol=1e-9

xch rfin lop lon tbus_p tbus_n en_rx en_test settle inotch ib_ch_i bbp bbn vcm vdd 0 channel
