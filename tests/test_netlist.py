import pytest

from tx16 import netlist

XSCHEM = """** sch_path: /cells/strongarm.sch
**.subckt strongarm inp clk
*+ pos_b1,pos_b2,pos_b3 out vdd vss
*.ipin inp
Nunit[3] pos_b3 inp pos_b3 vss nmos_lvt l=20n nfin=4
Nunit[2] pos_b2 inp pos_b2 vss nmos_lvt l=20n nfin=4
Nunit[1] pos_b1 inp pos_b1 vss nmos_lvt l=20n nfin=4
Nout out clk vdd vdd pmos_lvt l=20n nfin=1
Nout_n out clk vss vss nmos_lvt l=20n nfin=1
**.ends
.end
"""


def test_bus_pins_become_ports_of_their_own():
    text = netlist.with_wire_load("strongarm", XSCHEM)
    lines = text.splitlines()
    assert lines[1] == ".subckt strongarm inp clk pos_b1 pos_b2 pos_b3 out vdd vss"
    assert "Cwire_pos_b2 pos_b2 vss {0.15f*wire*cscale}" in lines
    assert not any("Cwire_vss" in line for line in lines)


def test_a_bus_port_that_touches_no_device_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.with_wire_load("strongarm", XSCHEM.replace("Nunit[2] pos_b2 inp pos_b2", "Nunit[2] unused inp unused"))
