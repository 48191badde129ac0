"""Common-centroid differential pair"""

from vanquad.primitives.matched import MatchedRow


class DiffPair(MatchedRow):
    """Sides A and B in blocks of ABBA and BAAB, in turn, each at least four instances, so
    that the kit's per-instance L mismatch averages.

    With a multiple of four instances per side the row ends hold one A and one B, so that
    both sides see the dummies alike.
    """

    kind = "diff_pair"
    signals = ["D1", "D2", "G1", "G2", "S"]
    least_instances = 4
    top_nets = ["G1", "G2"]
    bottom_nets = ["S", "D1", "D2", "S"]
    over_nets = ["D1", "S", "D2"]
    matched_nets = [("D1", "D2"), ("G1", "G2")]

    def pattern(self):
        blocks = [["A", "B", "B", "A"], ["B", "A", "A", "B"]]
        return [device for index in range(self.params["instances"] // 2) for device in blocks[index % 2]]

    def terminals(self, device):
        return ("D1", "G1", "S") if device == "A" else ("D2", "G2", "S")
