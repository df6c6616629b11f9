import pytest

from measure.netlist import device_count

TWO_LEVELS = """
.subckt inv a y vdd vss
Nmp y a vdd vdd pmos_rvt l=20n nfin=2
Nmn y a vss vss nmos_rvt l=20n nfin=2
.ends
.subckt buffer a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
Nkeep m y vss vss nmos_rvt l=20n nfin=1 ; keeper
Cw_m m vss {cwire*cscale}
.ends buffer
"""


def test_counts_every_level():
    assert device_count(TWO_LEVELS, "inv") == 2
    assert device_count(TWO_LEVELS, "buffer") == 5


def test_capacitors_are_not_devices():
    assert device_count(TWO_LEVELS, "BUFFER") == 5


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        device_count(TWO_LEVELS, "dco")
    with pytest.raises(ValueError):
        device_count(TWO_LEVELS.replace(".subckt inv", ".subckt inverter"), "buffer")


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        device_count(".subckt a x\nNm1 x x x x nmos_rvt\n", "a")
    with pytest.raises(ValueError):
        device_count(".subckt a x\nxself x a\n.ends\n", "a")
