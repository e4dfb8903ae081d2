Karif rx_tran: whole front end, -40 dBm tone 1 MHz above a 2.44 GHz LO

* receive mode throughout, so the mode lines come from the inverter view
.param control_view=0
.include rx_tran_body.spice

.end
