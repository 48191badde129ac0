"""I/Q down-converter"""

from pathlib import Path

from vanquad.blocks.base import Block, Instance, Role
from vanquad.blocks.gilbert import Gilbert
from vanquad.primitives.coupler import Coupler
from vanquad.primitives.diff_pair import DiffPair
from vanquad.primitives.polyphase import Polyphase
from vanquad.primitives.resistor import Resistor
from vanquad.primitives.tail_mirror import TailMirror

NMOS = {"model": "sg13_lv_nmos"}
PMOS = {"model": "sg13_lv_pmos"}


def diode(net, source, tie):
    """A matched pair wired as one diode of both sides, from net to source."""
    return {"D1": net, "D2": net, "G1": net, "G2": net, "S": source, tie: tie}


class IqDownconverter(Block):
    """Two Gilbert cells on one RF input, their quads driven in quadrature by the LO polyphase,
    with the bias network that makes every bias from IBIAS and VDD.

    The polyphase passes the sequence in which OUT2 lags OUT1, so the I quad takes OUT1 and
    OUT3 and the Q quad OUT4 and OUT2, which makes IFIP-IFIN lead IFQP-IFQN for RF above LO.
    Both cells' tail mirrors hold two reference units each on the shared IBIAS and TG lines,
    so the four units form one reference that both tails copy.

    The sink is one more unit on those lines and feeds the pmos mirror diode, which sources
    both loops' IB and the LO replica's current. The LO replica is a quad slice at about the
    quads' current density with its source on an rppd, and its pmos feed runs out of headroom
    just below VDD where the replica would rise above it. The RF replica is a pair slice
    between two rppd from VDD, which puts the tail node low where the quads leave the pair
    little room (ss_cold) and high where the tail needs it (ff_hot).

    The block has no layout yet, so only its netlist is written.
    """

    kind = "iq_downconverter"
    schematic_only = True
    ports = ["RFP", "RFN", "LOP", "LON", "IFIP", "IFIN", "IFQP", "IFQN", "IBIAS", "VDD", "VSS"]
    matched_nets = [("RFP", "RFN"), ("LOP", "LON"), ("IFIP", "IFQP"), ("IFIN", "IFQN")]
    roles = {
        "cell": Role(Gilbert, {}),
        "polyphase": Role(Polyphase, {}),
        "rf_coupler": Role(Coupler, {}),
        "lo_coupler": Role(Coupler, {}),
        "vref_divider": Role(Resistor, {}),
        "rf_feed": Role(Resistor, {}),
        "rf_return": Role(Resistor, {}),
        "lo_return": Role(Resistor, {}),
        "rf_replica": Role(DiffPair, NMOS),
        "lo_replica": Role(DiffPair, NMOS),
        "sink": Role(TailMirror, NMOS),
        "mirror": Role(DiffPair, PMOS),
        "ib_source": Role(DiffPair, PMOS),
        "lo_feed": Role(DiffPair, PMOS),
    }
    instances = [
        Instance("I", "cell", {"RFP": "RFGP", "RFN": "RFGN", "LOP": "LOIP", "LON": "LOIN", "IFP": "IFIP",
                               "IFN": "IFIN", "IBIAS": "IBIAS", "TG": "TG", "VREF": "VREF", "IB": "IBI",
                               "VDD": "VDD", "VSS": "VSS"}),
        Instance("Q", "cell", {"RFP": "RFGP", "RFN": "RFGN", "LOP": "LOQP", "LON": "LOQN", "IFP": "IFQP",
                               "IFN": "IFQN", "IBIAS": "IBIAS", "TG": "TG", "VREF": "VREF", "IB": "IBQ",
                               "VDD": "VDD", "VSS": "VSS"}),
        Instance("POLY", "polyphase", {"IN1": "LOCP", "IN2": "LOCP", "IN3": "LOCN", "IN4": "LOCN",
                                       "OUT1": "LOIP", "OUT2": "LOQN", "OUT3": "LOIN", "OUT4": "LOQP",
                                       "VSS": "VSS"}),
        Instance("RFC", "rf_coupler", {"INP": "RFP", "INN": "RFN", "OUTP": "RFGP", "OUTN": "RFGN", "CM": "RFCM",
                                       "VSS": "VSS"}),
        Instance("LOC", "lo_coupler", {"INP": "LOP", "INN": "LON", "OUTP": "LOCP", "OUTN": "LOCN", "CM": "LOCM",
                                       "VSS": "VSS"}),
        Instance("VR", "vref_divider", {"PLUS": "VDD", "TAP": "VREF", "MINUS": "VSS", "VSS": "VSS"}),
        Instance("RFF", "rf_feed", {"PLUS": "VDD", "MINUS": "RFCM", "VSS": "VSS"}),
        Instance("RFR", "rf_return", {"PLUS": "RT", "MINUS": "VSS", "VSS": "VSS"}),
        Instance("LOR", "lo_return", {"PLUS": "LS", "MINUS": "VSS", "VSS": "VSS"}),
        Instance("RFREP", "rf_replica", diode("RFCM", "RT", "VSS")),
        Instance("LOREP", "lo_replica", diode("LOCM", "LS", "VSS")),
        Instance("SINK", "sink", {"IREF": "IBIAS", "B": "TG", "OUT": "PD", "VSS": "VSS"}),
        Instance("MD", "mirror", diode("PD", "VDD", "VDD")),
        Instance("IBS", "ib_source", {"D1": "IBI", "D2": "IBQ", "G1": "PD", "G2": "PD", "S": "VDD", "VDD": "VDD"}),
        Instance("LOF", "lo_feed", {"D1": "LOCM", "D2": "LOCM", "G1": "PD", "G2": "PD", "S": "VDD", "VDD": "VDD"}),
    ]

    def draw(self, target):
        raise NotImplementedError(f"{self.name}: the down-converter has no layout yet")

    def write(self, gds_folder, netlist_folder, generator):
        """Write the netlist only, and no GDS."""
        netlist = Path(netlist_folder) / f"{self.name}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(self.netlist(generator))
        return None, netlist
