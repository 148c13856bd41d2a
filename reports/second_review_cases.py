import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from egcarry.cells import arcs, cell
from egcarry.char import characterise, setup_for
from egcarry.char.timing import ArcRun
from egcarry.corners import CornerError, corner
from egcarry.kit import Kit, KitError
from egcarry.spice.run import RunError, Runner
from egcarry.runs import IdentityError, identity, percent, table

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "reports/second_review_cases.py"

# CASE 1: ONE TAU FOR BOTH EDGES
INVERTER = "sg13g2_inv_1"
CASE1_CORNER = "typ_nom_25"
CASE1_SLEW = 0.0966       # ns, the index slew nearest this
CASE1_LAST_LOAD = 0.039   # pF, fit over index loads up to this
STAGES = 8
EFFORTS = (1, 4, 8)

# CASE 2: B1 STATES OF A21OI
GATE = "sg13g2_a21oi_1"
CASE2_CORNER = "typ_nom_25"
CASE2_SLEW = 0.0966       # ns
CASE2_LOAD = 0.0234       # pF
CASE2_PIN = "B1"

# CASE 3: TOGGLES PER ADDITION
SEED = 7
INPUT_BITS = 64
ADDITIONS = 20_000
ACTIVITIES = (0.05, 0.1, 0.25, 0.5)
TARGET = 0.01             # standard error of the mean, relative
PLAN_ADDITIONS = 200      # the plan's default N (architecture section 9)

# WHEN A CASE HOLDS
# Case 1: the rise and fall slopes differ by more than 5 %. Case 2: the B1 states' cell_rise
# spreads by more than 5 %. Case 3: a 1 % error needs more additions than the plan's default N
# at each activity.
SLOPES_DIFFER = 0.05
STATES_DIFFER = 0.05

# CASE 4: SUPPLIES PER FAMILY
CASE4_CORNERS = ("typ_nom_25", "typ_0.6_25")


class CaseError(Exception):
    pass


# CASE 1
def case1(build, jobs):
    kit = Kit()
    runs = Path(build) / "second_review"
    runner = Runner(kit, jobs=jobs, build=runs)
    try:
        setup = setup_for(kit, corner(CASE1_CORNER, kit), "extracted", cell(INVERTER), runner, build)
        record = characterise(setup)
    finally:
        runner.close()
    if record["status"] != "passed":
        raise CaseError(f"{INVERTER} was left out at {CASE1_CORNER}: {record['failures']}")
    if len(record["arcs"]) != 1:
        raise CaseError(f"{len(record['arcs'])} arcs of {INVERTER}, the inverter has one")
    arc = record["arcs"][0]
    slews = np.array(arc["index_1"])
    loads = np.array(arc["index_2"])
    row = int(np.argmin(abs(slews - CASE1_SLEW)))
    chosen = loads <= CASE1_LAST_LOAD + 1e-9
    if chosen.sum() < 3:
        raise CaseError(f"{chosen.sum()} index loads up to {CASE1_LAST_LOAD} pF, a fit needs 3")
    input_capacitance = record["capacitance"]["A"]["capacitance"] * 1e3

    # LINE PER OUTPUT EDGE
    lines = {}
    for edge in ("rise", "fall"):
        delays = np.array(arc["tables"][f"cell_{edge}"][row])[chosen] * 1e3
        slope, intercept = np.polyfit(loads[chosen] * 1e3, delays, 1)
        residual = np.max(abs(np.polyval((slope, intercept), loads[chosen] * 1e3) - delays))
        tau = slope * input_capacitance
        lines[edge] = dict(slope=slope, intercept=intercept, residual=residual, tau=tau,
                           parasitic=intercept / tau)

    # EIGHT INVERTERS AT EQUAL h
    # Output edges alternate, so half the stages rise and half fall whichever edge enters.
    path_rows = []
    for h in EFFORTS:
        per_edge = sum(STAGES / 2 * (lines[e]["tau"] * h + lines[e]["intercept"]) for e in lines)
        effort_sum = sum(STAGES / 2 * (h + lines[e]["parasitic"]) for e in lines)
        one_tau = {e: effort_sum * lines[e]["tau"] for e in lines}
        path_rows.append((h, per_edge, one_tau["rise"], one_tau["fall"]))

    out = [
        "## Case 1: one tau for both edges",
        "",
        f"{INVERTER} A to Y at {CASE1_CORNER}, {record['view']} view, characterised by this run "
        f"with egcarry's own char ({record['transients']} transients, the grid refined as in "
        f"`egcarry char`). We fitted a line to the cell_rise and cell_fall rows at the index slew "
        f"{slews[row]:g} ns over the {chosen.sum()} index loads up to {loads[chosen][-1]:g} pF. "
        f"tau is the slope times the input capacitance of A from the same run "
        f"({input_capacitance:.3f} fF), so h = load / C_in.",
        "",
    ]
    out += table(
        ("output edge", "slope (ps/fF)", "intercept (ps)", "worst residual (ps)", "tau (ps)",
         "p = intercept / tau"),
        [(e, f"{v['slope']:.3f}", f"{v['intercept']:.1f}", f"{v['residual']:.1f}",
          f"{v['tau']:.2f}", f"{v['parasitic']:.2f}") for e, v in lines.items()])
    ratio = lines["rise"]["slope"] / lines["fall"]["slope"]
    out += [
        "",
        f"The rise slope is {ratio:.3f} times the fall slope. The line is fitted at a fixed input slew, not "
        "in the effort set-up of the architecture, section 6 (a shaping stage and h inverters), so "
        "its intercept holds the input slew's share and the line bends at the smallest loads "
        "(worst residual above). It shows that the two slopes differ, not the effort table's values.",
        "",
        f"A path of {STAGES} inverters at equal h, from these lines. The per-edge sum is "
        "sum of tau_e (h + p_e). One tau multiplies the whole sum of (h + p_e) by the tau of one edge.",
        "",
    ]
    out += table(
        ("h", "per-edge sum (ps)", "one tau_rise (ps)", "error", "one tau_fall (ps)", "error"),
        [(h, f"{d:.1f}", f"{r:.1f}", percent(r / d - 1), f"{f:.1f}", percent(f / d - 1))
         for h, d, r, f in path_rows])
    figures = dict(ratio=ratio, error=max(abs(r / d - 1) for _, d, r, _ in path_rows))
    return out, figures


def holds(condition):
    return "the case holds" if condition else "the case does not hold on this run"


# CASE 2
def state_point(setup, arc, template):
    run = ArcRun(setup, arc)
    run.pilot(*template)
    run.ensure([(CASE2_SLEW, CASE2_LOAD)])
    return arc, run.points[(CASE2_SLEW, CASE2_LOAD)]


def case2(build, view, jobs):
    kit = Kit()
    at = corner(CASE2_CORNER, kit)
    gate = cell(GATE)
    states = [a for a in arcs(gate) if a.pin == CASE2_PIN]
    if len(states) != 3:
        raise CaseError(f"{GATE} {CASE2_PIN}: {len(states)} arcs from the function, the case needs 3")
    runs = Path(build) / "second_review"
    runner = Runner(kit, jobs=jobs, build=runs)
    try:
        setup = setup_for(kit, at, view, gate, runner, build)
        template = kit.template(at.process, GATE)
        with ThreadPoolExecutor(max_workers=len(states)) as pool:
            results = list(pool.map(lambda a: state_point(setup, a, template), states))
    finally:
        runner.close()

    rows = []
    for arc, point in results:
        rows.append((arc.when, *(point[n] * 1e3 for n in
                                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))))
    spreads = [max(r[k] for r in rows) / min(r[k] for r in rows) - 1 for k in range(1, 5)]
    slowest = max(rows, key=lambda r: r[1])
    first = next(r for r in rows if r[0] == states[0].when)

    out = [
        "## Case 2: the path deck cannot know the B1 state",
        "",
        f"{GATE} {CASE2_PIN} to Y, each of its three `when` states, at {CASE2_CORNER}, {view} view, "
        f"input slew {CASE2_SLEW:g} ns, load {CASE2_LOAD:g} pF. egcarry's own timing deck "
        f"(ArcRun, a pilot and then one point) made {runner.count} ngspice runs, kept in "
        f"{(runs / 'run').as_posix()}/. Other inputs are held at the state's values.",
        "",
    ]
    out += table(
        ("state (when)", "cell_rise (ps)", "cell_fall (ps)", "rise_transition (ps)",
         "fall_transition (ps)"),
        [(f"`{w}`", *(f"{v:.1f}" for v in values)) for w, *values in rows]
        + [("spread (slowest / fastest - 1)", *(f"{100 * s:.1f} %" for s in spreads))])
    out += [
        "",
        f"A deck that sets `{first[0]}` times the rise at {first[1]:.1f} ps where the slowest state "
        f"`{slowest[0]}` takes {slowest[1]:.1f} ps ({percent(first[1] / slowest[1] - 1)}).",
    ]
    return out, dict(spreads=spreads)


# CASE 3
def toggles(activity):
    generator = np.random.Generator(np.random.PCG64(SEED))
    first = generator.integers(0, 2, size=INPUT_BITS, dtype=np.int8)
    flips = (generator.random((ADDITIONS, INPUT_BITS)) < activity).astype(np.int8)
    vectors = np.vstack([first, first ^ np.bitwise_xor.accumulate(flips, axis=0)])
    return (np.diff(vectors, axis=0) != 0).sum(axis=1)


def case3():
    rows = []
    total, closed_total = 0, 0
    for a in ACTIVITIES:
        counts = toggles(a)
        mean, sd = counts.mean(), counts.std(ddof=1)
        closed_mean, closed_sd = INPUT_BITS * a, np.sqrt(INPUT_BITS * a * (1 - a))
        needed = (sd / mean / TARGET) ** 2
        closed_needed = (closed_sd / closed_mean / TARGET) ** 2
        total += np.ceil(needed)
        closed_total += np.ceil(closed_needed)
        rows.append((a, f"{mean:.3f}", f"{sd:.3f}", f"{100 * sd / mean:.1f} %", f"{needed:,.0f}",
                     f"{closed_mean:.2f}", f"{closed_sd:.3f}", f"{closed_needed:,.0f}",
                     f"{100 * sd / mean / np.sqrt(PLAN_ADDITIONS):.1f} %"))
    rows.append(("all four", "", "", "", f"{total:,.0f}", "", "", f"{closed_total:,.0f}", ""))
    out = [
        "## Case 3: energy error budget",
        "",
        f"No SPICE. Per activity a numpy Generator(PCG64({SEED})) draws uniform first operands "
        f"({INPUT_BITS} input bits), then each bit toggles with probability equal to the activity, "
        f"over {ADDITIONS:,} additions. If energy follows toggles, a 1 % standard error of the mean "
        "needs n = (sd / mean / 0.01)^2 additions. The closed form has mean 64 a and sd "
        f"sqrt(64 a (1 - a)). The last column is sd / mean over the root of the plan's default "
        f"N = {PLAN_ADDITIONS}.",
        "",
    ]
    out += table(
        ("activity", "mean toggles", "sd", "sd / mean", "n for 1 %", "closed mean", "closed sd",
         "closed n", f"error at N = {PLAN_ADDITIONS}"),
        rows)
    return out, dict(total=total, beyond_default=total > PLAN_ADDITIONS * len(ACTIVITIES))


# CASE 4
def case4():
    kit = Kit()
    rows = []
    for name in CASE4_CORNERS:
        at = corner(name, kit)
        one_supply = at.vdd("core")
        thresholds = {"core": kit.core_header(at.process), "hv": kit.core_header(at.process),
                      "io": kit.io_header(at.process)}
        for family, pins in at.supplies.items():
            share = thresholds[family].thresholds["output_threshold_pct_rise"] / 100
            for pin, volts in pins.items():
                rows.append((name, family, pin, f"{volts:g}", f"{share * volts:.3f}",
                             f"{volts ** 2:.3f}", f"{share * one_supply:.3f}",
                             f"{100 * share * one_supply / volts:.0f} %", f"{one_supply ** 2:.3f}",
                             f"{volts ** 2 / one_supply ** 2:.2f}"))
    out = [
        "## Case 4: one supply per corner",
        "",
        "Supplies per family from `egcarry.corners.corner(name, Kit())`, nominals from the kit's "
        "shipped sg13g2_stdcell and sg13g2_io headers. The 50 % point uses the output threshold of "
        "the io header for the io family and of the core header for core and hv (the plan names "
        "no other for hv cells). C V^2 is in pJ per pF of load. \"One supply\" is the core supply "
        "of that corner, the only one of the old plan.",
        "",
    ]
    out += table(
        ("corner", "family", "pin", "supply (V)", "50 % point (V)", "C V^2", "50 % point, one supply (V)",
         "of own swing", "C V^2, one supply", "own / one supply"),
        rows)
    return out, {}


# REPORT
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    top = argparse.ArgumentParser(description="the second review's four cases, shortest runs")
    top.add_argument("--build", default="build", help="build folder, relative to the repository")
    top.add_argument("--view", default="extracted", choices=("extracted", "schematic"),
                     help="netlist view of case 2")
    top.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once")
    top.add_argument("--output", default="reports/second_review_cases.md")
    args = top.parse_args(argv)
    os.chdir(ROOT)

    try:
        command, commit, date = identity(ROOT, SCRIPT, argv)
        one, first = case1(args.build, args.jobs)
        two, second = case2(args.build, args.view, args.jobs)
        three, third = case3()
        four, _ = case4()
    except (CaseError, IdentityError, KitError, CornerError, RunError, OSError, KeyError) as error:
        print(f"second_review_cases: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    lines = [
        "# Second review: the shortest run for each case",
        "",
        f"Generated by {SCRIPT} with `{command}` at commit {commit} on {date}. "
        "Cases 1 and 2 rest on our own ngspice runs, cases 3 and 4 on our own calculation. "
        "The cases are those of the design review, findings 15 to 18 (issue 3).",
        "",
        *one, "", *two, "", *three, "", *four, "",
        "## Outcome",
        "",
        f"A case holds where case 1's slopes differ by more than {100 * SLOPES_DIFFER:.0f} %, "
        f"case 2's states by more than {100 * STATES_DIFFER:.0f} %, and case 3 needs more than "
        f"{PLAN_ADDITIONS} additions an activity.",
        "",
        f"- Case 1: {holds(abs(first['ratio'] - 1) > SLOPES_DIFFER)}. The rise slope is "
        f"{first['ratio']:.2f} times the fall slope, and one tau misses the per-edge sum by up to "
        f"{100 * first['error']:.0f} % at the h of the table. The "
        "effort fit and the LE estimate are not built yet. The rule D = sum of tau_e (g h + p) "
        "stands in the architecture, sections 6 and 8, and in the pending row plan:effort.",
        f"- Case 2: {holds(second['spreads'][0] > STATES_DIFFER)}. The three B1 states spread by "
        f"{100 * second['spreads'][0]:.0f} % in cell_rise, so the path deck must know the state STA "
        "took. The adders with their walker and path deck are not built yet (architecture "
        "section 8, pending row plan:adders).",
        f"- Case 3: {holds(third['beyond_default'])}. A 1 % standard error from transistor-level "
        f"runs alone needs about {third['total']:,.0f} additions over the four activities. The "
        "energy study is not built yet (architecture section 9, pending row plan:energy).",
        "- Case 4: fixed in egcarry/corners.py, which gives each family its own supplies. The hv "
        "cells and the pads are not built yet (architecture sections 2 and 14, pending rows "
        "plan:hv_cells and plan:io_pads).",
    ]
    Path(args.output).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
