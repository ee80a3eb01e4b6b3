"""The isotail command."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["rules"]:
        from .rules_check import main as rules_main

        return rules_main(argv[1:])

    parser = argparse.ArgumentParser(prog="isotail")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("rules", help="check the rule table against the kit (isotail rules --check)")
    synth = commands.add_parser("synth", help="draw a cell from its source")
    synth.add_argument("cell", type=Path)
    synth.add_argument("--out", type=Path, default=Path("build"))
    synth.add_argument("--netlist", choices=["auto", "hdl21", "fallback"], default="auto")
    args = parser.parse_args(argv)

    if args.command == "synth":
        from .netlist import ElaborationError, NetlistError
        from .synth import SynthError, synth as run_synth

        try:
            report = run_synth(args.cell, args.out, path=args.netlist)
        except (SynthError, NetlistError, ElaborationError, NotImplementedError) as error:
            print(f"isotail synth: {error}", file=sys.stderr)
            return 1
        print(" ".join(f"{key}={value}" for key, value in report.items()))
        return 0
    return 2


if __name__ == "__main__":
    sys.exit(main())
