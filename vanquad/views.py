"""Layout and netlist views"""

import argparse
import sys

from vanquad import design
from vanquad.kit import KitError
from vanquad.primitives import DesignError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vanquad.views", description="Draw every cell of a design file.")
    parser.add_argument("design")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlists", default="netlists")
    parser.add_argument("cells", nargs="*", help="only these cells")
    args = parser.parse_args(argv)

    try:
        primitives = design.load(args.design)
    except (DesignError, KitError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2

    unknown = sorted(set(args.cells) - set(primitives))
    if unknown:
        print(f"error: {args.design} has no cell {', '.join(unknown)}", file=sys.stderr)
        return 2

    generator = f"python -m vanquad.views {args.design}"
    for name, primitive in primitives.items():
        if args.cells and name not in args.cells:
            continue
        gds, netlist = primitive.write(args.gds, args.netlists, generator)
        print(f"views: {name}: {gds} {netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
