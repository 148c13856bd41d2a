import argparse
import sys
from pathlib import Path

from egcarry import char
from egcarry.char.timing import (ABSOLUTE, CENTRE_SHARE, ENERGY_ABSOLUTE, POWER, RELATIVE, TABLES,
                                 centre_error)
from egcarry.liberty.interp import bilinear
from egcarry.runs import identity, table

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "reports/decided_centres.py"


class ReportError(Exception):
    pass


def records(build, corners, cells):
    found = {}
    for corner in corners:
        for cell in cells:
            try:
                record = char.load(corner, cell, build)
            except (FileNotFoundError, char.RecordError) as error:
                raise ReportError(str(error))
            if record["status"] != "passed":
                raise ReportError(f"{record['record']}: {cell} at {corner} was left out by char")
            found[(corner, cell)] = record
    return found


def arc_name(arc):
    return f"{arc['pin']}->{arc['output']}" + (f" when {arc['when']}" if arc["when"] else "")


def bound(name, value):
    return max(RELATIVE * abs(value), ENERGY_ABSOLUTE if name in POWER else ABSOLUTE)


def centres(arc):
    """Every centre of the arc's final grid that the run simulated: (slew, load, decided, rows),
    rows (table, predicted error, direct error, bound) each."""
    slews, loads = arc["index_1"], arc["index_2"]
    points = {(p["slew"], p["load"]): p for p in arc["points"]}

    def value(slew, load, name):
        found = points.get((round(slew, 6), round(load, 6)))
        if found is None:
            raise ReportError(f"{arc_name(arc)}: no run at slew {slew:g}, load {load:g}")
        return found[name]

    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            slew, load = round((slews[i] + slews[i + 1]) / 2, 6), round((loads[j] + loads[j + 1]) / 2, 6)
            if (slew, load) not in points:
                continue
            rows = []
            for name in TABLES + POWER:
                tables = arc["tables"][name]
                corner_values = [tables[a][b] for a in (i, i + 1) for b in (j, j + 1)]
                middles = [value(slew, loads[j], name), value(slew, loads[j + 1], name),
                           value(slews[i], load, name), value(slews[i + 1], load, name)]
                predicted = centre_error(corner_values, middles)
                direct = value(slew, load, name)
                error = direct - bilinear(slews, loads, tables, slew, load)
                rows.append((name, predicted, error, bound(name, direct)))
            decided = all(abs(p) <= CENTRE_SHARE * limit for _, p, _, limit in rows)
            yield slew, load, decided, rows


def against(old, new, corners, cells):
    """Per corner: arcs, arcs whose final grid differs, and the worst change of a written figure,
    the new table at each point of the old grid against the old table there."""
    rows = []
    for corner in corners:
        arcs = changed = 0
        worst = None
        for cell in cells:
            before = {arc_name(arc): arc for arc in old[(corner, cell)]["arcs"]}
            after = {arc_name(arc): arc for arc in new[(corner, cell)]["arcs"]}
            if set(before) != set(after):
                raise ReportError(f"{cell} at {corner}: the arcs differ between the two builds")
            for name, arc in before.items():
                arcs += 1
                fresh = after[name]
                if (arc["index_1"], arc["index_2"]) != (fresh["index_1"], fresh["index_2"]):
                    changed += 1
                for table in TABLES + POWER:
                    for i, slew in enumerate(arc["index_1"]):
                        for j, load in enumerate(arc["index_2"]):
                            was = arc["tables"][table][i][j]
                            now = bilinear(fresh["index_1"], fresh["index_2"], fresh["tables"][table], slew, load)
                            floor = 0.0001 if table in POWER else 0.0002
                            share = abs(now - was) / max(0.005 * abs(was), floor)
                            if worst is None or share > worst[0]:
                                worst = (share, cell, name, table, slew, load, was, now)
        share, cell, name, table, slew, load, was, now = worst
        unit = "fJ" if table in POWER else "ps"
        where = (f"{cell} {name} {table} at {slew:g} / {load:g}, {1000 * was:.3f} to {1000 * now:.3f} {unit}"
                 if share > 0 else "every figure equal")
        rows.append([corner, arcs, changed, f"{share:.2f}", where])
    return rows


def main(argv):
    parser = argparse.ArgumentParser(description="centres that their eight neighbours decide, "
                                     "against their direct runs")
    parser.add_argument("--build", default="build", help="char records made with every centre run")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--cells", required=True)
    parser.add_argument("--run", required=True, help="the run that made the records, for the report")
    parser.add_argument("--new", help="a build folder of the same sample with decided centres")
    parser.add_argument("--new-run", help="the run that made the new build's records")
    parser.add_argument("--out", default=str(ROOT / "reports" / "decided_centres.md"))
    args = parser.parse_args(argv)
    command, commit, day = identity(ROOT, SCRIPT, argv)
    corners, cells = args.corners.split(","), args.cells.split(",")
    found = records(args.build, corners, cells)

    # CENTRES A CORNER
    rows, worst = [], []
    for corner in corners:
        count = decided = 0
        worst_here = None
        for cell in cells:
            for arc in found[(corner, cell)]["arcs"]:
                for slew, load, is_decided, checks in centres(arc):
                    count += 1
                    if not is_decided:
                        continue
                    decided += 1
                    for name, predicted, error, limit in checks:
                        share = abs(error) / limit
                        if worst_here is None or share > worst_here[0]:
                            worst_here = (share, cell, arc_name(arc), name, slew, load, predicted, error)
        if count == 0:
            raise ReportError(f"no centre was run at {corner}")
        rows.append([corner, count, decided, f"{100 * decided / count:.1f} %",
                     "none" if worst_here is None else f"{worst_here[0]:.2f}"])
        if worst_here:
            share, cell, arc, name, slew, load, predicted, error = worst_here
            unit, scale = ("fJ", 1000) if name in POWER else ("ps", 1000)
            worst.append([corner, cell, arc, name, f"{slew:g} / {load:g}",
                          f"{scale * predicted:+.3f} {unit}", f"{scale * error:+.3f} {unit}", f"{share:.2f}"])

    lines = [
        "# Cell centres that their neighbours decide",
        "",
        f"Made by `{command}` at commit {commit} on {day}, from the char records of {args.run}, "
        "extracted view. That run simulated every centre of each final grid. For each centre we "
        "take the bilinear error that the eight-node serendipity element of the cell's corners and "
        f"edge midpoints predicts, and call the centre decided where that estimate lies within "
        f"{CENTRE_SHARE:g} of char's bound ({100 * RELATIVE:g} % or {1000 * ABSOLUTE:g} ps, "
        f"{1000 * ENERGY_ABSOLUTE:g} fJ) in all six tables. The last column is the worst direct error "
        "of a decided centre as a share of char's bound. A share over 1 would be a check that the "
        "new rule skips and the old one fails.",
        "",
    ]
    lines += table(["corner", "centres run", "decided", "share decided", "worst decided, of the bound"], rows)
    lines += ["", "The worst decided centre of each corner:", ""]
    lines += table(["corner", "cell", "arc", "table", "slew (ns) / load (pF)", "predicted error",
                    "direct error", "of the bound"], worst)
    if args.new:
        if not args.new_run:
            raise ReportError("--new needs --new-run")
        compared = against(found, records(args.new, corners, cells), corners, cells)
        lines += [
            "",
            "## Old rule against new",
            "",
            f"Each figure of the tables of {args.run}, which ran every centre, is set against the table "
            f"of {args.new_run} at the same point, bilinear where the new grid lacks it. The rule "
            "of architecture section 12 is 0.5 % or a tenth of the figure's bound (0.2 ps, 0.1 fJ), "
            "whichever is larger, and the share column is the worst change as a share of it.",
            "",
        ]
        lines += table(["corner", "arcs", "arcs whose grid changed", "worst change, of the rule", "where"],
                       compared)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ReportError as error:
        print(f"decided_centres: {error}", file=sys.stderr)
        sys.exit(1)
