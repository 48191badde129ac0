"""Current bleeder"""

from vanquad.primitives.matched import MatchedRow


class Bleeder(MatchedRow):
    """Two pmos current sources A and B on one gate, in ABBA order in an n-well ring.

    Each side is at least four instances, because the kit draws L mismatch once per
    instance and the quad chops the sides' current difference into the IF.
    """

    kind = "bleeder"
    signals = ["OUTA", "OUTB", "BIAS"]
    least_instances = 4
    top_nets = ["BIAS"]
    bottom_nets = ["OUTA", "OUTB"]
    over_nets = ["OUTA", "OUTB"]
    matched_nets = [("OUTA", "OUTB")]

    def check(self):
        if self.params["model"] != "sg13_lv_pmos":
            raise self.error("model", "must be sg13_lv_pmos; the bleeders source current from VDD")
        super().check()

    def pattern(self):
        return ["A", "B", "B", "A"] * (self.params["instances"] // 2)

    def terminals(self, device):
        return ("OUTA" if device == "A" else "OUTB", "BIAS", "VDD")
