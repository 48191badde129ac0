"""Layout rules command"""

import argparse
import sys

from vanquad import design
from vanquad.kit import KitError
from vanquad.primitives import DesignError
from vanquad.rules import RuleError, check_primitive


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vanquad.rules",
                                     description="Check the guard-ring, matched-device and latch-up rules on built cells.")
    parser.add_argument("designs", nargs="+", metavar="design")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlists", default="build/netlists")
    parser.add_argument("--cell", action="append", default=[], help="only this cell; may be given more than once")
    args = parser.parse_args(argv)

    # Load every design file
    errors = 0
    primitives = {}
    for path in args.designs:
        try:
            loaded = design.load(path)
        except (DesignError, KitError) as problem:
            print(f"rules: error: {problem}", file=sys.stderr)
            errors += 1
            continue
        for name, primitive in loaded.items():
            if name in primitives:
                print(f"rules: error: cell {name} is in {primitives[name].source} and {path}", file=sys.stderr)
                errors += 1
            primitives[name] = primitive
    unknown = sorted(set(args.cell) - set(primitives))
    if unknown:
        print(f"rules: error: no design file holds cell {', '.join(unknown)}", file=sys.stderr)
        errors += 1
    chosen = [name for name in primitives if not args.cell or name in args.cell]
    if not chosen and not errors:
        print("rules: error: no cell to check", file=sys.stderr)
        errors += 1

    # Check each cell in turn
    violations = 0
    for name in chosen:
        try:
            result = check_primitive(primitives[name], args.gds, args.netlists)
        except RuleError as problem:
            print(f"{name}: error: {problem}", file=sys.stderr)
            errors += 1
            continue
        for violation in result.violations:
            print(violation)
        violations += len(result.violations)
        counts = (count(result.devices, "device"), count(result.groups, "group"), count(len(result.violations), "violation"))
        print(f"rules: {name}: {', '.join(counts)}", flush=True)

    verdict = "FAIL" if violations or errors else "PASS"
    counts = (count(len(chosen), "cell"), count(violations, "violation"), count(errors, "error"))
    print(f"rules: {verdict}: {', '.join(counts)}")
    if errors:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
