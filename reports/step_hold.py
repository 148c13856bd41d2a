import argparse
import json
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from egcarry import char, waveform
from egcarry.cells import arcs, cell
from egcarry.char.timing import HOLD_SPANS, POWER, STEPS_PER_SLEW, TABLES, ArcRun
from egcarry.corners import SHIPPED, corner
from egcarry.kit import Kit
from egcarry.runs import identity, table
from egcarry.spice.run import Runner

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "reports/step_hold.py"

# RULES
# Each is (steps a slew, spans of hold). The reference takes a four times shorter step and twice
# the hold of char's rule.
RULES = {
    "char": (STEPS_PER_SLEW, HOLD_SPANS),
    "coarser step": (10, HOLD_SPANS),
    "shorter hold": (STEPS_PER_SLEW, 2),
    "reference": (4 * STEPS_PER_SLEW, 2 * HOLD_SPANS),
}
SLOW = 0.3                # ns, the input slews at and over which three quarters of the steps fall
RELATIVE = 0.005          # architecture section 12: 0.5 % of the figure
ABSOLUTE = {"delay": 0.0002, "slew": 0.0002, "energy": 0.0001}   # ns, ns, pJ: a tenth of the bound
KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew",
        "fall_transition": "slew", "rise_power": "energy", "fall_power": "energy"}
WORST_ITEMS = 5           # switching items rerun for the energy bias


def setup_of(kit, record, runner, shape, build):
    setup = char.setup_for(kit, corner(record["corner"], kit), record["view"], cell(record["cell"]),
                           runner, shape, build)
    setup.leakage = {state["when"]: state["supply"] for state in record["leakage"]["states"]}
    setup.stretch = record.get("stretch", {}).get("factor", 1.0)
    return setup


def arc_of(record, summary):
    return next(a for a in arcs(record["cell"]) if a.pin == summary["pin"] and a.when == summary["when"])


def simulate(setup, arc, summary, points, rule):
    steps, hold = RULES[rule]
    run = ArcRun(setup, arc, steps, hold)
    run.pilot(summary["index_1"], summary["index_2"])
    run.ensure(points)
    return run


# ONE RULE OVER THE SAMPLE
def over_sample(units, rule, jobs):
    """Every unit's points under one rule, with the ngspice children's CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda unit: simulate(*unit, rule), units))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return runs, cpu, time.time() - started


def differences(base_runs, other_runs, units):
    """Per figure kind, the worst difference of other against base, and the figures past the rule."""
    worst = {kind: (0.0, 0.0, "") for kind in ABSOLUTE}
    past = 0
    for (setup, arc, _, points), base, other in zip(units, base_runs, other_runs):
        for point in points:
            for name in TABLES + POWER:
                a, b = base.points[point][name], other.points[point][name]
                kind = KIND[name]
                allowed = max(RELATIVE * abs(a), ABSOLUTE[kind])
                if abs(b - a) > allowed:
                    past += 1
                share = abs(b - a) / allowed
                if share > worst[kind][0]:
                    where = (f"{setup.cell.name} {arc.key} {name} at {setup.corner.name}, "
                             f"{point[0]:g} ns, {point[1]:g} pF")
                    worst[kind] = (share, b - a, where, a)
    return worst, past


def shown(entry, kind):
    share, change, where, *base = entry
    if not where:
        return "none"
    unit, scale = ("fJ", 1e3) if kind == "energy" else ("ps", 1e3)
    relative = f", {100 * change / base[0]:+.2f} %" if base and base[0] else ""
    return f"{scale * change:+.3f} {unit}{relative} ({share:.2f} of the rule), {where}"


def main(argv):
    parser = argparse.ArgumentParser(description="char's time step and hold at slow input slews")
    parser.add_argument("--build", default="build")
    parser.add_argument("--run", required=True, help="the run that made the build folder")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "reports" / "step_hold.md"))
    args = parser.parse_args(argv)
    command, commit, day = identity(ROOT, SCRIPT, argv)
    kit = Kit()
    shape = waveform.read(ROOT / "signoff" / "egcarry.toml")
    runner = Runner(kit, jobs=args.jobs, build=Path(args.build) / "study_step_hold")

    # SAMPLE
    # Every arc of the CI sample's records, at every point of its final grid whose input slew is
    # SLOW or more.
    units = []
    for corner_name in SHIPPED:
        for path in sorted((Path(args.build) / "char" / corner_name).glob("*.json")):
            if path.name.endswith(".failed.json"):
                continue
            record = char.load(corner_name, path.stem, args.build)
            setup = setup_of(kit, record, runner, shape, args.build)
            for summary in record["arcs"]:
                points = [(s, l) for s in summary["index_1"] if s >= SLOW for l in summary["index_2"]]
                if points:
                    units.append((setup, arc_of(record, summary), summary, points))

    # RULES
    found = {}
    try:
        for rule in RULES:
            found[rule] = over_sample(units, rule, args.jobs)
            print(f"{rule}: {found[rule][1]:.0f} CPU-s", file=sys.stderr, flush=True)

        # ENERGY BIAS AT FAST_NOM_-40
        # The switching gate's worst arc items, their direct runs again under each rule.
        bias = []
        folder = Path(args.build) / "switching" / "fast_nom_-40"
        items = []
        for path in sorted(folder.glob("*.json")):
            record = json.loads(path.read_text())
            items += [dict(item, cell=record["cell"]) for item in record["items"] if item["kind"] == "arc"]
        items.sort(key=lambda item: -abs(item["error"]))
        for item in items[:WORST_ITEMS]:
            record = char.load("fast_nom_-40", item["cell"], args.build)
            setup = setup_of(kit, record, runner, shape, args.build)
            summary = next(s for s in record["arcs"] if s["pin"] == item["pin"] and s["when"] == item["when"])
            point = tuple(item["point"])
            row = [item["cell"], arc_of(record, summary).key, f"{point[0]:g} / {point[1]:g}",
                   f"{1e3 * item['table']:.3f}"]
            for rule in ("char", "reference"):
                run = simulate(setup, arc_of(record, summary), summary, [point], rule)
                direct = run.points[point]["rise_power"] + run.points[point]["fall_power"]
                row += [f"{1e3 * direct:.3f}", f"{100 * (item['table'] / direct - 1):+.2f} %"]
            bias.append(row)
    finally:
        runner.close()

    # REPORT
    base_runs = found["char"][0]
    points = sum(len(unit[3]) for unit in units)
    lines = [
        "# Time step and hold at slow input slews",
        "",
        f"Made by `{command}` at commit {commit} on {day}, from the char records of run {args.run}, "
        f"extracted view. Every arc of the CI sample at the three shipped corners, at every point "
        f"of its final grid whose input slew is {SLOW:g} ns or more: {len(units)} arcs and corners, "
        f"{points} points. Each rule runs the same points with its own pilot. A figure passes a "
        f"rule's change when it stays within {100 * RELATIVE:g} % of char's or a tenth of its own "
        f"bound (0.2 ps, 0.1 fJ), whichever is larger (architecture section 12).",
        "",
    ]
    body = []
    for rule, (runs, cpu, wall) in found.items():
        steps, hold = RULES[rule]
        transients = sum(run.transients for run in runs)
        if rule == "char":
            body.append([rule, steps, hold, transients, f"{cpu:.0f}", "", "", "", ""])
            continue
        worst, past = differences(base_runs, runs, units)
        body.append([rule, steps, hold, transients, f"{cpu:.0f}", past,
                     shown(worst["delay"], "delay"), shown(worst["slew"], "slew"),
                     shown(worst["energy"], "energy")])
    lines += table(["rule", "steps a slew", "spans of hold", "transients", "ngspice CPU-s",
                    "figures past the rule against char", "worst delay change", "worst slew change",
                    "worst energy change"], body)
    lines += ["", "## Energy bias at fast_nom_-40", "",
              f"The switching gate's {WORST_ITEMS} worst arc items at fast_nom_-40 (from "
              f"`build/switching/fast_nom_-40/`), rise plus fall energy in fJ. The direct point runs "
              f"again under char's rule and the reference.", ""]
    lines += table(["cell", "arc", "slew / load", "table", "direct, char's rule", "table over direct",
                    "direct, reference", "table over reference"], bias)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"report {args.out}")


if __name__ == "__main__":
    main(sys.argv[1:])
