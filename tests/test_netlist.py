"""Netlist flattening and comparison tests."""

import pytest

from kouread import netlist
from kouread.netlist import NetlistError

CELL = """* Two inverters
.subckt stage in out vdd vss fins=1
Np out in vdd vdd pmos_lvt l=20n nfin={fins} asej={aj(fins)} $ sized by the caller
Nn out in vss vss nmos_lvt l=20n nfin={fins}
+ asej={aj(fins)}
Cw_inner out vss {0.15f*wire*cscale}
.ends stage
.subckt pair a y vdd vss
Xfirst a mid vdd vss stage fins=2
Xsecond mid y vdd vss stage fins=4
Cw_mid mid vss {0.15f*wire*cscale}
.ends pair
"""


def devices(text=CELL, top="pair"):
    return netlist.flatten(netlist.subcircuits(text), top)


def test_flatten_expands_instances_with_their_parameters():
    print("netlist: two stages of 2 and 4 fins, inner nets named by instance")
    found = {device.name: device for device in devices()}
    assert found["xfirst.np"].nodes == ("mid", "a", "vdd", "vdd")
    assert found["xfirst.np"].fins == "2"
    assert dict(found["xsecond.nn"].params)["asej"] == "{aj(4)}"
    assert found["xsecond.cw_inner"].nodes == ("y", "vss")
    assert len(found) == 7


def test_signature_ignores_names_but_not_wiring():
    renamed = CELL.replace(" mid ", " middle ")
    assert netlist.signature(devices(renamed), {"a", "y"}) == netlist.signature(devices(), {"a", "y"})

    # Swap the sizes of the two stages: same parts, other order
    swapped = CELL.replace("fins=2\nXsecond", "fins=4\nXsecond").replace("stage fins=4\nCw_mid", "stage fins=2\nCw_mid")
    assert sorted(d.fins or "" for d in devices(swapped)) == sorted(d.fins or "" for d in devices())
    assert netlist.signature(devices(swapped), {"a", "y"}) != netlist.signature(devices(), {"a", "y"})


def test_signature_tells_drain_from_gate():
    rewired = CELL.replace("Np out in vdd", "Np in out vdd")
    assert netlist.signature(devices(rewired), {"a", "y"}) != netlist.signature(devices(), {"a", "y"})


def test_signature_takes_drain_and_source_as_one_role():
    flipped = CELL.replace("Nn out in vss vss", "Nn vss in out vss")
    assert netlist.signature(devices(flipped), {"a", "y"}) == netlist.signature(devices(), {"a", "y"})


@pytest.mark.parametrize("text", [
    CELL.replace("Xsecond mid y vdd vss stage", "Xsecond mid y vdd stage"),
    CELL.replace("Xsecond mid y vdd vss stage", "Xsecond mid y vdd vss nostage"),
    CELL.replace(".ends pair\n", ""),
    CELL.replace("Nn out in vss vss nmos_lvt", "Nn out in vss nmos_lvt"),
    CELL + CELL,
    CELL.replace("Cw_mid mid vss", "Lw_mid mid vss"),
])
def test_bad_netlist_fails(text):
    with pytest.raises(NetlistError):
        devices(text)


def test_unknown_top_fails():
    with pytest.raises(NetlistError):
        devices(top="nothing")
