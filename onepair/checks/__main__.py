"""onepair check --kit K GDS...: our own layout checks on each cell."""

import argparse
import sys

from ..kits import Kit, KitError
from . import CheckError, centroid, grid, latchup, ring, wide_spacing

CHECKS = {
    "centroid": centroid.run,
    "grid": grid.run,
    "latchup": latchup.run,
    "ring": ring.run,
    "wide_spacing": wide_spacing.run,
}

# checks that run without --only
DEFAULT = ("centroid", "ring")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CheckError(message)


def main(argv=None):
    parser = Parser(prog="onepair check", description="Finger-centroid, guard-ring, latch-up, wide-metal spacing and manufacturing-grid checks on built cells.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--top", help="top cell (default: the only one)")
    parser.add_argument("--only", choices=sorted(CHECKS), action="append", help=f"run this check (may repeat); without it, {' and '.join(DEFAULT)} run")
    parser.add_argument("gds", nargs="+")
    try:
        arguments = parser.parse_args(argv)
        kit = Kit(arguments.kit)
    except (CheckError, KitError) as error:
        print(f"onepair check: error: {error}", file=sys.stderr)
        return 2

    failed = errors = 0
    for path in arguments.gds:
        for name in arguments.only or DEFAULT:
            print(f"== {name} {path}")
            try:
                if not CHECKS[name](path, kit, arguments.top):
                    failed += 1
            except CheckError as error:
                print(f"onepair check: error: {name}: {error}", file=sys.stderr)
                errors += 1
    print(f"onepair check: {failed} failed, {errors} could not run")
    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
