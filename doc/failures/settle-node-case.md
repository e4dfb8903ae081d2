# The settle line and the SETTLE pin were one node

ngspice reads node names without regard to case, so in `karif_rx` the inner settle line (`settle`) and the port `SETTLE` were the same node. With the mode inverters this went unnoticed, because their second stage drove the pin's own level back onto it. With test_control the 16-cycle hold after reset and after a mode change would have been shorted to the pin's source, and a deck holding SETTLE low would have fought the controller's output.

Fix: the switch line of both channels is named `settle_sw`, and the converter that writes the synthesised netlist refuses two ports or nets whose names differ only in case (the controller's output port is `SETTLE_OUT`).
