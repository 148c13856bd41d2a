import argparse
import json
import statistics
import sys
from pathlib import Path

from egcarry.cells import CELLS
from egcarry.corners import SHIPPED
from egcarry.runs import identity, table
from egcarry.switching import bound, worst

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "reports/switching.py"


def label(item):
    where = item["pin"] + (f" when {item['when']}" if item["when"] else "")
    kind = "input toggle" if item["kind"] == "pin" else "arc"
    return f"{kind} {where} at " + ", ".join(f"{x:g}" for x in item["point"])


def row(cell, corner, items):
    """One cell at one corner: its worst item in fJ, and the verdict over every item."""
    top = worst(items)
    share = abs(top["error"]) / bound(top["direct"])
    return [cell, corner, len(items), label(top), f"{1e3 * top['table']:.3f}",
            f"{1e3 * top['direct']:.3f}", f"{1e3 * top['error']:+.3f}",
            f"{100 * top['error'] / abs(top['direct']):+.2f} %", f"{share:.2f}",
            "pass" if all(i["passed"] for i in items) else "MISS"]


def view_of(records):
    """The one netlist view of every record."""
    for record in records:
        if not record.get("view"):
            raise SystemExit(f"the record of {record['cell']} at {record['corner']} names no view: "
                             f"run 'egcarry switching' again")
    views = {record["view"] for record in records}
    if len(views) != 1:
        raise SystemExit("the build folder holds records of the " + " and ".join(sorted(views)) +
                         " views: run 'egcarry switching' on one view")
    return views.pop()


def main(argv):
    parser = argparse.ArgumentParser(description="the switching-energy gate's figures per cell and corner")
    parser.add_argument("--build", default="build")
    parser.add_argument("--run", required=True, help="the run that made the build folder, as it is to be named")
    parser.add_argument("--out", default=str(ROOT / "reports" / "switching.md"))
    args = parser.parse_args(argv)
    command, commit, day = identity(ROOT, SCRIPT, argv)
    rows, errors, records = [], {}, []
    for corner in SHIPPED:
        for cell in CELLS:
            path = Path(args.build) / "switching" / corner / f"{cell}.json"
            if not path.is_file():
                raise SystemExit(f"{path} missing: run 'egcarry switching' first")
            record = json.loads(path.read_text())
            if record["error"]:
                raise SystemExit(f"{path}: the gate could not judge ({record['error']})")
            records.append(record)
            errors.setdefault(corner, []).extend(record["items"])
            rows.append(row(cell, corner, record["items"]))
    view = view_of(records)
    medians = []
    for corner, items in errors.items():
        arcs = [abs(i["error"]) / abs(i["direct"]) for i in items if i["kind"] == "arc"]
        medians.append([corner, len(items), f"{100 * statistics.median(arcs):.2f} %",
                        f"{1e3 * max(abs(i['error']) for i in items):.3f}",
                        f"{max(abs(i['error']) / bound(i['direct']) for i in items):.2f}"])

    lines = [
        "# Switching energy at unseen points",
        "",
        f"Made by `{command}` at commit {commit} on {day} from the build folder of {args.run},",
        f"{view} view.",
        "",
        "`egcarry switching` reads rise plus fall internal energy from each written table at three",
        "points per table that char never ran, and runs ngspice there. The bound is 5 % or 1 fJ,",
        "whichever is larger. Each row gives the cell's worst point, the one whose error takes the",
        "largest share of its bound.",
        "",
    ]
    lines += table(["cell", "corner", "points", "worst", "table fJ", "direct fJ", "error fJ",
                    "error", "share of bound", "verdict"], rows)
    lines += ["", "Over every point of the corner. The median is of the arcs' points, since an input",
              "toggle's energy can lie near zero, where only the 1 fJ part of the bound means much.", ""]
    lines += table(["corner", "points", "median error of arcs", "largest error fJ",
                    "largest share of bound"], medians)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
