Karif compression: whole front end, one tone 1 MHz above a 2.44 GHz LO at a set available level

* receive mode throughout, so the mode lines come from the inverter view
.param control_view=0
.include rx_tran_body.spice

* tone_dbm is the available power at the antenna port; it replaces rx_tran's -40 dBm
.param tone_dbm=-35
.param level_dbm={tone_dbm}
.param rf_peak={sqrt(400 * pwr(10, (level_dbm - 30) / 10))}

.end
