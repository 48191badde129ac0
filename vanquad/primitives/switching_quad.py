"""Cross-coupled switching quad"""

from vanquad.primitives.matched import MatchedRow

# Drain, gate and source of each switch; the drains cross between the two source pairs
SWITCHES = {
    "M1": ("OUTP", "LOP", "SA"),
    "M2": ("OUTN", "LON", "SA"),
    "M3": ("OUTN", "LOP", "SB"),
    "M4": ("OUTP", "LON", "SB"),
}


class SwitchingQuad(MatchedRow):
    """Four switches in blocks of M1 M2 M3 M4 M4 M3 M2 M1 and its image M4 M3 M2 M1 M1 M2 M3 M4, in turn.

    The image swaps SA with SB and LOP with LON, so with four or more instances per switch
    the two row ends hold one switch of each source and each gate.
    """

    kind = "switching_quad"
    signals = ["OUTP", "OUTN", "LOP", "LON", "SA", "SB"]
    top_nets = ["LOP", "LON"]
    bottom_nets = ["SA", "OUTP", "OUTN", "SB"]
    over_nets = ["SB", "OUTN", "OUTP", "SA"]
    matched_nets = [("OUTP", "OUTN"), ("LOP", "LON"), ("SA", "SB")]
    over_ties = False

    # With two instances per switch both row ends hold M1, whose SA sources couple to the
    # dummies. Lifting the stack 160 nm toward the gate bars gives the SB bus on top as much.
    over_shift = 160

    def pattern(self):
        order = ["M1", "M2", "M3", "M4"]
        image = ["M4", "M3", "M2", "M1"]
        blocks = [order + order[::-1], image + image[::-1]]
        return [device for index in range(self.params["instances"] // 2) for device in blocks[index % 2]]

    def terminals(self, device):
        return SWITCHES[device]
