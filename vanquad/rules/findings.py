"""Rule findings"""

from dataclasses import dataclass


class RuleError(RuntimeError):
    """An input that the rules cannot read."""


@dataclass(frozen=True)
class Violation:
    cell: str
    rule: str
    message: str

    def __str__(self):
        return f"{self.cell}: {self.rule}: {self.message}"


def where(box, dbu):
    """Centre of a box as text, in um."""
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"
