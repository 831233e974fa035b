# ==============================================================================
# cli.py  The vorsa command
# ==============================================================================

import subprocess
import sys

from vorsa import command, facts
from vorsa.access import AccessError
from vorsa.build import ROOT, build
from vorsa.facts import FactsError
from vorsa.rules import RuleError
from vorsa.spacing import SpacingError
from vorsa.spice import SimulationError
from vorsa.ties import TieError
from vorsa.verilog import LibertyError

CONFIG = "signoff/vorsa.toml"

# Errors that a command ends with one line; anything else is a fault of vorsa and keeps its traceback.
KNOWN = (RuleError, SimulationError, TieError, LibertyError, FactsError, AccessError, SpacingError, ValueError,
         OSError)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        return run(argv)
    except KNOWN as error:
        return command.fail(" ".join(["vorsa"] + argv[:1]), error)


def run(argv):
    parser = command.Parser(prog="vorsa")
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="draw cells and write their views")
    build_parser.add_argument("cells", nargs="*")
    build_parser.add_argument("--all", action="store_true")
    build_parser.add_argument("--update", action="store_true", help="also refresh the committed lef/ and doc/template.md")

    check_parser = commands.add_parser("check", help="signoff run on some checks")
    check_parser.add_argument("checks", nargs="+")

    commands.add_parser("cstate", help="state table, reset and power-up of the storage cells on their schematics",
                        add_help=False)
    commands.add_parser("lib", help="characterise the extracted cells and write Liberty", add_help=False)
    commands.add_parser("strike", help="single-node strikes on an extracted cell", add_help=False)
    commands.add_parser("pair", help="double strikes on pairs of storage nodes of an extracted cell", add_help=False)
    commands.add_parser("glitch", help="reset glitches through a driver on a hardened cell", add_help=False)

    if argv[:1] == ["cstate"]:
        from vorsa import cstate
        return cstate.main(argv[1:])
    if argv[:1] == ["lib"]:
        from vorsa import lib
        return lib.main(argv[1:])
    if argv[:1] == ["strike"]:
        from vorsa import strike
        return strike.main(argv[1:])
    if argv[:1] == ["pair"]:
        from vorsa import pair
        return pair.main(argv[1:])
    if argv[:1] == ["glitch"]:
        from vorsa import glitch
        return glitch.main(argv[1:])
    args = parser.parse_args(argv)

    if args.command == "build":
        known = facts.drawn()
        names = known if args.all else args.cells
        for name in sorted(set(facts.folders()) - set(known)):
            print(f"{name} has no layout script yet and is not drawn")
        if not names:
            build_parser.error("name cells or give --all")
        unknown = [name for name in names if name not in known]
        if unknown:
            build_parser.error(f"unknown cells: {', '.join(unknown)} (known: {', '.join(known)})")
        for name in build(names, update=args.update):
            print(f"built {name}")
        out = command.shown(ROOT / "build")
        print(f"views in {out}/gds, {out}/lef, {out}/vorsa.cdl and {out}/doc/template.md")
        return 0

    # signoff judges; its output and exit code pass through unchanged
    return subprocess.call(["signoff", "run", CONFIG, "--only", ",".join(args.checks)], cwd=ROOT)


if __name__ == "__main__":
    sys.exit(main())
