import argparse
import sys
from pathlib import Path

from egcarry import char, waveform
from egcarry.cells import arcs, cell
from egcarry.char import leakage
from egcarry.char.timing import FIELDS, POWER, STEPS_PER_SLEW, ArcRun, start_grid
from egcarry.corners import corner
from egcarry.kit import Kit
from egcarry.runs import identity, table
from egcarry.spice.measure import records
from egcarry.spice.run import Runner

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "reports/energy_method.py"
FINER = 4

# SAMPLE
# An arc of each kind of cell, and buf_8 for its large loads.
SAMPLE = [("sg13g2_inv_1", "A", ""), ("sg13g2_nand2_2", "A", ""), ("sg13g2_xor2_1", "A", "B"),
          ("sg13g2_mux2_1", "S", "A0&!A1"), ("sg13g2_buf_8", "A", "")]
CORNERS = ["typ_nom_25", "slow_nom_125", "fast_nom_-40"]


def sample_points(slews, loads):
    """The middle and last slew row of the start grid at its three largest loads."""
    return [(s, l) for s in (slews[len(slews) // 2], slews[-1]) for l in loads[-3:]]


def run_at(setup, arc, slews, loads, points, steps_per_slew):
    run = ArcRun(setup, arc, steps_per_slew)
    run.pilot(slews, loads)
    run.ensure(points)
    return run


def swing_charge(setup, run, points):
    """How far rise_power (pJ) would move with the load's charge taken as C_load times the swing
    instead of the integral of its own current. The points run again in one deck, and the swing
    of a first-half rise starts from 0 V."""
    found = {}
    windows = [run._window(s, l) for s, l in points]
    name = setup.deck_name(run.arc.key, "energy_method")
    text, _ = run.deck(name, points, [h for h, _ in windows], [step for _, step in windows])
    result = setup.runner.submit(name, text).result()
    rows = records(result, FIELDS)
    rise_half = 0 if run.edge1 == "rise" else 1
    for (slew, load), row in zip(points, rows):
        swing = row["settle1"] if rise_half == 0 else row["settle2"] - row["settle1"]
        integral = setup.vdd * row[f"load{rise_half + 1}"]
        by_swing = load * 1e-12 * setup.vdd * swing
        found[(slew, load)] = 1e12 * (by_swing - integral)
    return found


def compare(kit, runner, shape, corner_name, cell_name, pin, when, build):
    at = corner(corner_name, kit)
    c = cell(cell_name)
    arc = next(a for a in arcs(c) if a.pin == pin and a.when == when)
    setup = char.setup_for(kit, at, "extracted", c, runner, shape, build)
    values, _ = leakage.collect(setup, leakage.submit(setup))
    setup.leakage = {state["when"]: state["supply"] for state in values["states"]}
    slews, loads = start_grid(*kit.template(at.process, cell_name))
    points = sample_points(slews, loads)
    product = run_at(setup, arc, slews, loads, points, STEPS_PER_SLEW)
    finer = run_at(setup, arc, slews, loads, points, FINER * STEPS_PER_SLEW)
    step = max((abs(product.points[p][name] - finer.points[p][name]), p, name)
               for p in points for name in POWER)
    shift = swing_charge(setup, product, points)
    largest = max(points, key=lambda p: abs(shift[p]))
    internal = product.points[largest]["rise_power"]
    return [cell_name, arc.key, corner_name, len(points),
            f"{1e3 * step[0]:.3f} fJ ({step[2]} at {step[1][0]:g} ns, {step[1][1]:g} pF)",
            f"{1e3 * shift[largest]:+.2f} fJ at {largest[0]:g} ns, {largest[1]:g} pF",
            f"{1e3 * internal:.2f} fJ"]


def main(argv):
    parser = argparse.ArgumentParser(description="char's energy against a shorter step, and the "
                                     "load's charge as an integral against C_load times the swing")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default=str(ROOT / "reports" / "energy_method.md"))
    args = parser.parse_args(argv)
    command, commit, day = identity(ROOT, SCRIPT, argv)
    kit = Kit()
    shape = waveform.read(ROOT / "signoff" / "egcarry.toml")
    runner = Runner(kit, jobs=2, build=args.build)
    rows = []
    try:
        for corner_name in CORNERS:
            for cell_name, pin, when in SAMPLE:
                rows.append(compare(kit, runner, shape, corner_name, cell_name, pin, when, args.build))
                print(" | ".join(str(x) for x in rows[-1]), file=sys.stderr, flush=True)
    finally:
        runner.close()

    lines = [
        "# Switching energy of the timing decks",
        "",
        f"Run `{command}` at commit {commit} on {day}, extracted view.",
        "",
        "char takes each half's internal energy from the supply's charge, less leakage, less the",
        "load's charge times VDD where the output rises. We ran the middle and last slew row of",
        "each sample arc's start grid at its three largest loads.",
        "",
        f"- **Step.** The same points with a time step {FINER} times shorter. The column gives the",
        "  largest difference of rise_power or fall_power.",
        "- **Load charge.** The load's charge as C_load times the output swing, against the integral",
        "  of the load's own current that char uses, for the output-rise half. ngspice takes a",
        "  backward Euler step after each PWL corner of the input, so a capacitor's charge over a",
        "  trapezoidal integral of its current is not exactly C times its swing. The column gives",
        "  the largest difference, which C_load times the swing would take off rise_power, beside",
        "  the rise_power at that point. The swing of a first-half rise starts from 0 V.",
        "",
    ]
    lines += table(["cell", "arc", "corner", "points", f"energy at 1/{FINER} step, largest",
                    "C_load x swing less the integral", "rise_power there"], rows)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
