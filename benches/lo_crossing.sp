lo_limiter pair at the quad gates of one channel

.options method=gear reltol=1e-4 interp

vdd vdd 0 {vdd}

* LO_IP and LO_IN through 50 ohm, at rx_tran's 0.4 V peak unless the run sets lo_peak
.param lo_peak=0.4
vlo_p lo_p_src 0 dc 0 sin(0 {lo_peak} 2.44e9 0 0 90)
vlo_n lo_n_src 0 dc 0 sin(0 {lo_peak} 2.44e9 0 0 270)
rlo_p lo_p_src lo_p 50
rlo_n lo_n_src lo_n 50

xlo_p lo_p lop vdd 0 lo_limiter
xlo_n lo_n lon vdd 0 lo_limiter

* quad of one mixer at its frozen levels, drains 0.695 and sources 0.446 of VDD
edrain drain 0 vdd 0 0.695
esource source 0 vdd 0 0.446
xq1 drain lop source 0 sg13_lv_nmos w=40u l=0.13u ng=16
xq2 drain lon source 0 sg13_lv_nmos w=40u l=0.13u ng=16
xq3 drain lop source 0 sg13_lv_nmos w=40u l=0.13u ng=16
xq4 drain lon source 0 sg13_lv_nmos w=40u l=0.13u ng=16

* LO lines as extracted with the channel, with karif_rx's 20 fF
cw_lop lop 0 48.3f
cw_lon lon 0 48.3f
cw_pair lop lon 5.2f

.save v(lop) v(lon)

.control
set wr_singlescale
set wr_vecnames
tran 1p 40n 30n 1p
wrdata lo_crossing.txt v(lop) v(lon)
.endc

.end
