"""Common-centroid differential pair"""

from vanquad.primitives.matched import MatchedRow


class DiffPair(MatchedRow):
    """Sides A and B in ABBA order, each at least four instances, so that the kit's
    per-instance L mismatch averages."""

    kind = "diff_pair"
    signals = ["D1", "D2", "G1", "G2", "S"]
    least_instances = 4
    top_nets = ["G1", "G2"]
    bottom_nets = ["S", "D1", "D2", "S"]

    def pattern(self):
        return ["A", "B", "B", "A"] * (self.params["instances"] // 2)

    def terminals(self, device):
        return ("D1", "G1", "S") if device == "A" else ("D2", "G2", "S")
