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
    """Four switches in M1 M2 M3 M4 M4 M3 M2 M1 order, repeated."""

    kind = "switching_quad"
    signals = ["OUTP", "OUTN", "LOP", "LON", "SA", "SB"]
    top_nets = ["LOP", "LON"]
    bottom_nets = ["SA", "OUTP", "OUTN", "SB"]

    def pattern(self):
        order = list(SWITCHES)
        return (order + order[::-1]) * (self.params["instances"] // 2)

    def terminals(self, device):
        return SWITCHES[device]
