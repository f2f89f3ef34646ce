import argparse
import sys
import time

from . import build, check, junctions, resistors, sweep
from .table import TableError
from ..kits import KitError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemta.tables")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("build", help="sweep the devices and write the tables")
    making.add_argument("kits", nargs="*", default=list(build.KITS))
    making.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: half the cores)")
    passive = commands.add_parser("resistors", help="fit the resistors of the kits at every corner")
    passive.add_argument("kits", nargs="*", default=list(build.KITS))
    junction = commands.add_parser("junctions", help="measure the drain and source junctions of the kits at every corner")
    junction.add_argument("kits", nargs="*", default=list(build.KITS))
    junction.add_argument("--workers", type=int, default=junctions.WORKERS)
    checking = commands.add_parser("check", help="re-simulate fixed table points and compare")
    checking.add_argument("kits", nargs="*", default=list(build.KITS))
    checking.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)

    if getattr(arguments, "workers", None) is not None and arguments.workers < 1:
        parser.error("--workers must be at least 1")
    try:
        if arguments.command == "resistors":
            resistors.build(arguments.kits, stream=sys.stdout)
            return 0
        if arguments.command == "junctions":
            started = time.monotonic()
            junctions.build(arguments.kits, workers=arguments.workers, stream=sys.stdout)
            print(f"junction tables written in {time.monotonic() - started:.1f} s")
            return 0
        if arguments.command == "build":
            build.build(arguments.kits, arguments.workers)
            return 0
        return 0 if check.check(arguments.kits, arguments.workers) else 1
    except (sweep.SweepError, TableError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
