import pytest

from karif.errors import MeasurementError
from karif.netlist_copy import resized_copy, subcircuit

NETLIST = """* cells
.subckt channel RFIN LOP LON VSS
X3 dp LOP mon VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=8.35p as=8.35p pd=51.68u ps=51.68u pre_layout=0
X28 mon LON dn VSS sg13_lv_nmos w=40u l=0.13u ng=16 ad=8.35p as=8.35p pd=51.68u ps=51.68u pre_layout=0
X5 tail gp dp VSS sg13_lv_nmos w=320u l=0.13u ng=40 ad=63.2p as=63.2p pd=351.8u ps=351.8u pre_layout=0
Cw83 LON LOP 5.19726e-15
.ends channel
.subckt bias IREF VSS
.ends bias
"""


def test_copy_resizes_only_the_devices_on_the_named_gates():
    copy, resized = resized_copy(NETLIST, "channel", "channel_trial", ["LOP", "LON"], 2)
    lines = copy.splitlines()
    assert resized == 2
    assert lines[0] == ".subckt channel_trial RFIN LOP LON VSS"
    assert lines[1] == "X3 dp LOP mon VSS sg13_lv_nmos w=80u l=0.13u ng=32 ad=16.7p as=16.7p pd=103.36u ps=103.36u pre_layout=0"
    assert "w=320u l=0.13u ng=40" in lines[3]
    assert lines[4] == "Cw83 LON LOP 5.19726e-15"
    assert lines[-1] == ".ends channel_trial"


def test_copy_refuses_a_missing_cell_device_or_a_split_finger():
    with pytest.raises(MeasurementError, match="0 subcircuits"):
        resized_copy(NETLIST, "mixer", "mixer_trial", ["LOP"], 2)
    with pytest.raises(MeasurementError, match="no sg13_lv_nmos"):
        resized_copy(NETLIST, "channel", "channel_trial", ["CLK"], 2)
    with pytest.raises(MeasurementError, match="not whole"):
        resized_copy(NETLIST, "channel", "channel_trial", ["LOP"], 1.1)
    assert len(subcircuit(NETLIST, "bias")) == 2
