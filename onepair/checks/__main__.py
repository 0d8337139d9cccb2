"""onepair check --kit K GDS...: the centroid and ring checks on each cell."""

import argparse
import sys

from ..kits import Kit, KitError
from . import CheckError, centroid, ring

CHECKS = {"centroid": centroid.run, "ring": ring.run}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CheckError(message)


def main(argv=None):
    parser = Parser(prog="onepair check", description="Finger-centroid and guard-ring checks on built cells.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--top", help="top cell (default: the only one)")
    parser.add_argument("--only", choices=sorted(CHECKS), action="append", help="run this check alone (may repeat)")
    parser.add_argument("gds", nargs="+")
    try:
        arguments = parser.parse_args(argv)
        kit = Kit(arguments.kit)
    except (CheckError, KitError) as error:
        print(f"onepair check: error: {error}", file=sys.stderr)
        return 2

    failed = errors = 0
    for path in arguments.gds:
        for name in arguments.only or sorted(CHECKS):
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
