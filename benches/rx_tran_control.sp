Karif rx_tran_control: rx_tran with test_control in kit cells and the LO running

* The controller's 600 transistors at the LO's 10 ps step make a run take over an hour, so this
* deck runs outside CI and is compared with rx_tran's inverter view.
.param control_view=1
.include rx_tran_body.spice

.end
