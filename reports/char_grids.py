import argparse
import json
import sys
from pathlib import Path

from egcarry.runs import identity, table

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "reports/char_grids.py"
CORNERS = ["typ_nom_25", "slow_nom_125", "fast_nom_-40"]


class ReportError(Exception):
    pass


def records(build, cells):
    found = {}
    for corner in CORNERS:
        for cell in cells:
            path = Path(build) / "char" / corner / f"{cell}.json"
            if not path.is_file():
                raise ReportError(f"{path} missing: run 'make char'")
            found[(corner, cell)] = json.loads(path.read_text())
    return found


def arc_name(arc):
    return f"{arc['pin']} to {arc['output']}" + (f" when {arc['when']}" if arc["when"] else "")


def main(argv):
    parser = argparse.ArgumentParser(description="points per axis, passes and transients of each arc")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells", required=True, help="comma-separated cell names")
    parser.add_argument("--out", default=str(ROOT / "reports" / "char_grids.md"))
    args = parser.parse_args(argv)
    command, commit, day = identity(ROOT, SCRIPT, argv)
    cells = args.cells.split(",")
    found = records(args.build, cells)

    # ARCS
    rows = []
    for cell in cells:
        keys = [arc_name(arc) for arc in found[(CORNERS[0], cell)]["arcs"]]
        for key in keys:
            row = [cell, key]
            for corner in CORNERS:
                arcs = {arc_name(arc): arc for arc in found[(corner, cell)]["arcs"]}
                if key not in arcs:
                    row.append("left out")
                    continue
                arc = arcs[key]
                row.append(f"{len(arc['index_1'])} x {len(arc['index_2'])}, {arc['passes']}, "
                           f"{arc['transients']}")
            rows.append(row)

    # CELLS
    totals = []
    for corner in CORNERS:
        records_here = [found[(corner, cell)] for cell in cells]
        left = [r["cell"] for r in records_here if r["status"] != "passed"]
        totals.append([corner, sum(r["transients"] for r in records_here),
                       ", ".join(left) if left else "none"])

    lines = [
        "# Index grids of the characterised arcs",
        "",
        f"Made by `{command}` at commit {commit} on {day} from the char records of the build "
        "folder, extracted view. Each entry is the points per axis (slews x loads), the "
        "refinement passes and the transients of the arc, its pilot included.",
        "",
    ]
    lines += table(["cell", "arc"] + CORNERS, rows)
    lines += ["", "Transients of each corner, with the FO4, pin and plain capacitor runs:", ""]
    lines += table(["corner", "transients", "cells left out"], totals)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ReportError as error:
        print(f"char_grids: {error}", file=sys.stderr)
        sys.exit(1)
