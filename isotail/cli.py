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
    place = commands.add_parser("place", help="place netlists and report width, bound and solve time")
    place.add_argument("netlists", nargs="+", type=Path, help="cell sources (.py) or SPICE files in the kit's form")
    place.add_argument("--max-sites", type=int, default=None)
    place.add_argument("--report", type=Path, help="write a Markdown table here")
    char = commands.add_parser("char", help="characterise a cell into Liberty and Verilog")
    char.add_argument("cell")
    char.add_argument("--corner", default="typ,slow")
    char.add_argument("--out", type=Path, default=Path("build"))
    args = parser.parse_args(argv)

    if args.command == "synth":
        from .elaborate import ElaborationError
        from .spice import NetlistError
        from .synth import SynthError, synth as run_synth

        try:
            report = run_synth(args.cell, args.out, path=args.netlist)
        except (SynthError, NetlistError, ElaborationError, NotImplementedError) as error:
            print(f"isotail synth: {error}", file=sys.stderr)
            return 1
        print(" ".join(f"{key}={value}" for key, value in report.items()))
        return 0

    if args.command == "char":
        from .char.run import main as char_main

        return char_main(args)

    if args.command == "place":
        from .elaborate import ElaborationError
        from .place import MAX_SITES
        from .spice import NetlistError
        from .synth import SynthError, budget, budget_report

        try:
            rows = budget(args.netlists, args.max_sites or MAX_SITES)
        except (SynthError, NetlistError, ElaborationError) as error:
            print(f"isotail place: {error}", file=sys.stderr)
            return 1
        for row in rows:
            print(" ".join(f"{key}={value}" for key, value in row.items()))
        if args.report:
            args.report.parent.mkdir(parents=True, exist_ok=True)
            command = "isotail place " + " ".join(str(p) for p in args.netlists)
            if args.max_sites:
                command += f" --max-sites {args.max_sites}"
            args.report.write_text(budget_report(rows, command + f" --report {args.report}"))
        return 0
    return 2


if __name__ == "__main__":
    sys.exit(main())
