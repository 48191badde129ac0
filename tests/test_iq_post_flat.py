"""iq post script on a flat extracted block"""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import gilbert_headroom  # noqa: E402
import iq_post  # noqa: E402

# One device of each group, named and wired as Magic writes the flat block
NETLIST = """* iq_downconverter, extracted by Magic
.subckt iq_downconverter RFP RFN LOP LON IFIP IFIN IFQP IFQN IBIAS VDD VSS
X1 rfcm__a_1t0 rfcm rt__a_2t0 VSS sg13_lv_nmos w=0.6u l=0.13u
X2 pd xsink_n2__a_3t1 VSS VSS sg13_lv_nmos w=8u l=1u
X3 ibi pd VDD VDD sg13_lv_pmos w=4u l=1u
X4 xi_tail__a_5t0 IBIAS xi_xtail_n2 VSS sg13_lv_nmos w=24u l=0.5u
X5 xq_xtail_n2__a_6t2 tg VSS VSS sg13_lv_nmos w=8u l=1u
X6 locm pd VDD VDD sg13_lv_pmos w=4u l=1u
X7 xi_sa rfgp xi_tail VSS sg13_lv_nmos w=3u l=0.13u
R1 rfcm rfcm__a_1t0 2.0
.ends iq_downconverter
"""


def listing(rooms):
    """A 'show' listing with each device's Vds set so that Vds - 2 ID / gm is the given headroom in V."""
    names = [f"n.xdut.x{number}.nsg13_lv_nmos" for number in rooms]
    blocks = []
    for name, room in zip(names, rooms.values()):
        vds = room + 2 * 1e-5 / 1e-4
        blocks.append(f""" PSP103VA: A simulator independent device loaded with OSDI
     device {name}
      model xdut.x1:sg13g2_lv_
        ids            1e-05
         gm            0.0001
        gds            1e-06
        vds            {vds}
        vgs            0.6
""")
    return "\n".join(blocks)


def test_flat_groups_by_terminal_nets():
    groups = iq_post.flat_groups(NETLIST)
    print(f"groups: {groups}")
    assert groups == {"x1": "bias", "x2": "bias", "x3": "bias", "x4": "tail", "x5": "tail", "x6": "feed"}


@pytest.mark.parametrize("first, second", [(0.030, 0.040), (0.040, 0.030)])
def test_least_headroom_in_either_order(first, second):
    rooms = {1: 0.2, 2: 0.2, 3: 0.2, 4: first, 5: second, 6: 0.1}
    found = iq_post.headroom(listing(rooms), NETLIST)
    print(f"found: {found}")
    assert found["tail_headroom"][0] == pytest.approx(min(first, second))
    assert found["tail_headroom"][1] == f"n.xdut.x{4 if first < second else 5}.nsg13_lv_nmos"
    assert found["bias_headroom"][0] == pytest.approx(0.2)


def test_headroom_just_past_the_row_limit():
    rooms = {1: 0.0499, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2, 6: 0.2}
    room, device = iq_post.headroom(listing(rooms), NETLIST)["bias_headroom"]
    assert room * 1e3 < 50.0 and device == "n.xdut.x1.nsg13_lv_nmos"


def test_missing_group_or_garbled_netlist_fails():
    rooms = {1: 0.2, 2: 0.2, 3: 0.2, 6: 0.2}
    with pytest.raises(gilbert_headroom.HeadroomError, match="tail group"):
        iq_post.headroom(listing(rooms), NETLIST)
    with pytest.raises(gilbert_headroom.HeadroomError, match="no .subckt"):
        iq_post.headroom(listing({1: 0.2}), NETLIST.replace("iq_downconverter", "other"))
    with pytest.raises(gilbert_headroom.HeadroomError, match="3 nodes"):
        iq_post.flat_groups(NETLIST.replace("X1 rfcm__a_1t0 rfcm rt__a_2t0 VSS", "X1 rfcm rt__a_2t0 VSS"))
