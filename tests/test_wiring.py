import pytest

from dhacf import wiring

NETLIST = """.subckt ro_pair electrode load_r vss
Cw0 electrode vss 2e-15
Cw1 vss electrode 1.5f
Cw2 electrode net_1_2 0.25e-15
Cw3 load_r vss 7e-15
Cw4 xring_s_s3 electrode 500a
X1 electrode b0 vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_sums_both_orders_and_units():
    found = wiring.wiring(NETLIST, "electrode")
    assert found["vss"] == pytest.approx(3.5)
    assert found["net_1_2"] == pytest.approx(0.25)
    assert found["xring_s_s3"] == pytest.approx(0.5)
    assert sum(found.values()) == pytest.approx(4.25)
    assert wiring.wiring(NETLIST, "load_r") == {"vss": pytest.approx(7.0)}


def test_report_splits_unnamed_nets():
    lines = wiring.report(NETLIST, "electrode")
    assert lines[0] == "electrode_wiring_fF = 4.25"
    assert lines[1] == "electrode_to_unnamed_nets_fF = 0.25"
    assert lines[2] == "electrode_to_vss_fF = 3.50"


def test_missing_net_and_garbled_value_fail():
    with pytest.raises(wiring.WiringError, match="no wiring"):
        wiring.wiring(NETLIST, "sense")
    with pytest.raises(wiring.WiringError, match="unreadable"):
        wiring.wiring(NETLIST.replace("2e-15", "two"), "electrode")
