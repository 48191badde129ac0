"""Matched-device rule"""

from vanquad.rules.findings import Violation

RULE = "matched"
TOLERANCE = 0.001


def text(quantity, value):
    if quantity == "ng":
        return str(value)
    return f"{value:.4f}".rstrip("0").rstrip(".") + " um"


def outliers(values, tolerance):
    """Pair every value outside the largest cluster of equal values with that cluster's first member.

    Clusters are counted in order of first appearance, so a tie goes to the earlier one.
    """
    clusters = []
    for name, value in values:
        for cluster in clusters:
            if abs(cluster[0][1] - value) <= tolerance:
                cluster.append((name, value))
                break
        else:
            clusters.append([(name, value)])
    if not clusters:
        return []
    reference = max(clusters, key=len)
    return [(member, reference[0]) for cluster in clusters if cluster is not reference for member in cluster]


def index(items, view, report):
    """Map names to items, reporting names that appear twice."""
    table = {}
    for item in items:
        if item.name in table:
            first = table[item.name]
            report(f"device {item.name} appears twice in the {view}, at {first.where} and {item.where}")
            continue
        table[item.name] = item
    return table


def check(cell, devices, transistors, groups):
    violations = []

    def report(message):
        violations.append(Violation(cell, RULE, message))

    # Name every layout device once
    named = []
    for device in devices:
        if device.name is None:
            report(f"device at {device.location} carries no name property")
        else:
            named.append(device)
            spread = max(device.lengths, default=0.0) - min(device.lengths, default=0.0)
            if spread > TOLERANCE + 1e-9:
                report(f"device {device.name} has fingers of unequal length in the layout, "
                       f"{text('L', min(device.lengths))} and {text('L', max(device.lengths))}")
    views = {"netlist": index(transistors, "netlist", report), "layout": index(named, "layout", report)}

    # Compare W, L and ng across each group, in each view on its own
    for number, group in enumerate(groups, start=1):
        repeated = sorted({name for name in group if group.count(name) > 1})
        for name in repeated:
            report(f"group {number} lists device {name} twice")
        for view, table in views.items():
            present = []
            for name in dict.fromkeys(group):
                if name in table:
                    present.append(table[name])
                else:
                    line = f" (no X{name} line)" if view == "netlist" else ""
                    report(f"group {number} device {name} is missing from the {view}{line}")
            for quantity, tolerance in (("W", TOLERANCE), ("L", TOLERANCE), ("ng", 0)):
                attribute = {"W": "width", "L": "length", "ng": "fingers"}[quantity]
                values = [(item.name, getattr(item, attribute)) for item in present]
                for (odd, odd_value), (reference, reference_value) in outliers(values, tolerance + 1e-9):
                    report(f"group {number}, {view}: {odd} has {quantity} = {text(quantity, odd_value)} "
                           f"but {reference} has {quantity} = {text(quantity, reference_value)}")
    return violations
