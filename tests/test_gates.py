import pytest

from karif.errors import MeasurementError
from karif.gates import main, read_cell_pins, to_spice

CASES = "tests/cases"
PORTS = {"D": "D", "CLK": "CLK", "RST_N": "RST_N", "q": "Q_OUT", "q_n": "QB"}


def read(name):
    with open(f"{CASES}/{name}") as file:
        return file.read()


def test_pin_order_follows_the_library():
    pins = read_cell_pins(read("gates_cells.spice"))
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert pins["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]


def test_netlist_as_a_subcircuit():
    spice = to_spice(read("gates.v"), read_cell_pins(read("gates_cells.spice")), PORTS)
    lines = spice.splitlines()
    assert lines[1] == ".subckt pulse D CLK RST_N Q_OUT QB VDDD VSS"
    # the flop drives the output port itself, through the assign
    assert "xstage_1__DFF_PN0_ Q_OUT CLK D RST_N VDDD VSS sg13g2_dfrbpq_1" in lines
    assert "x_1_ _0_ Q_OUT VDDD VSS sg13g2_inv_1" in lines
    assert "x_2_ QB _0_ VDDD VDDD VSS sg13g2_nand2_1" in lines
    assert lines[-1] == ".ends pulse"


def test_ports_that_differ_only_in_case_fail():
    ports = dict(PORTS, q_n="q_out")
    with pytest.raises(MeasurementError, match="only in case"):
        to_spice(read("gates.v"), read_cell_pins(read("gates_cells.spice")), ports)


def test_unknown_cell_fails():
    pins = read_cell_pins(read("gates_cells.spice"))
    del pins["sg13g2_nand2_1"]
    with pytest.raises(MeasurementError, match="not in the cell library"):
        to_spice(read("gates.v"), pins, PORTS)


def test_garbled_or_missing_netlist_fails(tmp_path):
    pins = read_cell_pins(read("gates_cells.spice"))
    with pytest.raises(MeasurementError):
        to_spice(read("gates_garbled.v"), pins, PORTS)
    with pytest.raises(MeasurementError, match="no complete module"):
        to_spice(read("gates.v").replace("endmodule", ""), pins, PORTS)
    ports = "D CLK RST_N q=Q_OUT q_n=QB"
    assert main([f"{tmp_path}/missing.v", f"{CASES}/gates_cells.spice",
                 f"{tmp_path}/out.spice", "--ports", ports]) == 1
    assert not (tmp_path / "out.spice").exists()
