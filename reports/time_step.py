import argparse
import sys
import time
from pathlib import Path

from egcarry import char, waveform
from egcarry.cells import arcs, cell
from egcarry.char.timing import STEPS_PER_SLEW, ArcRun, start_grid
from egcarry.corners import corner
from egcarry.kit import Kit
from egcarry.runs import identity, table
from egcarry.spice.run import Runner

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "reports/time_step.py"
FINER = 4

# SAMPLE
# An arc of each kind of cell: a single stage, a stack, an xor and the mux2 select.
SAMPLE = [("sg13g2_inv_1", "A", ""), ("sg13g2_nand2_2", "A", ""), ("sg13g2_xor2_1", "A", "B"),
          ("sg13g2_mux2_1", "S", "A0&!A1")]
CORNERS = ["typ_nom_25", "slow_nom_125", "fast_nom_-40"]


def sample_points(slews, loads):
    """The first, middle and last slew row of the start grid, at every load."""
    rows = [slews[0], slews[len(slews) // 2], slews[-1]]
    return [(s, l) for s in rows for l in loads]


def timed(setup, arc, slews, loads, points, steps_per_slew):
    run = ArcRun(setup, arc, steps_per_slew)
    run.pilot(slews, loads)
    started = time.time()
    run.ensure(points)
    return run, time.time() - started


def compare(kit, runner, shape, corner_name, cell_name, pin, when, build):
    at = corner(corner_name, kit)
    c = cell(cell_name)
    arc = next(a for a in arcs(c) if a.pin == pin and a.when == when)
    setup = char.setup_for(kit, at, "extracted", c, runner, shape, build)
    slews, loads = start_grid(*kit.template(at.process, cell_name))
    points = sample_points(slews, loads)
    product, product_time = timed(setup, arc, slews, loads, points, STEPS_PER_SLEW)
    finer, finer_time = timed(setup, arc, slews, loads, points, FINER * STEPS_PER_SLEW)
    worst = {}
    for kind, names in (("delay", ("cell_rise", "cell_fall")),
                        ("slew", ("rise_transition", "fall_transition"))):
        errors = []
        for point in points:
            for name in names:
                a, b = product.points[point][name], finer.points[point][name]
                errors.append((abs(a - b) / abs(b), abs(a - b) * 1000))
        worst[kind] = max(errors)
    return [cell_name, arc.key, corner_name, len(points), product.transients,
            f"{product_time:.1f}", f"{finer_time:.1f}",
            f"{100 * worst['delay'][0]:.2f} % ({worst['delay'][1]:.2f} ps)",
            f"{100 * worst['slew'][0]:.2f} % ({worst['slew'][1]:.2f} ps)"]


def main(argv):
    parser = argparse.ArgumentParser(description="char's time step against a step four times shorter")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default=str(ROOT / "reports" / "time_step.md"))
    args = parser.parse_args(argv)
    command, commit, day = identity(ROOT, SCRIPT, argv)
    kit = Kit()
    shape = waveform.read(ROOT / "signoff" / "egcarry.toml")
    runner = Runner(kit, jobs=1, build=args.build)
    rows = []
    try:
        for corner_name in CORNERS:
            for cell_name, pin, when in SAMPLE:
                rows.append(compare(kit, runner, shape, corner_name, cell_name, pin, when, args.build))
                print(" | ".join(str(x) for x in rows[-1]), file=sys.stderr, flush=True)
    finally:
        runner.close()

    lines = [
        "# Time step of the timing decks",
        "",
        f"Run `{command}` at commit {commit} on {day}, extracted view, one ngspice run at a time.",
        "",
        f"char's longest step is the expected output slew over {STEPS_PER_SLEW}, and a point whose",
        "output slew comes out under 0.75 of the expected one runs again with its own. We ran the",
        "first, middle and last slew row of each sample arc's start grid at every start load with",
        f"that step and with one {FINER} times shorter. We give the largest relative difference of",
        "the delays and of the slews over both output edges, with its size in ps. The transients",
        "hold the pilot's 4 and any point run again, and the times are the ngspice runs of the",
        "points without the pilot.",
        "",
    ]
    lines += table(["cell", "arc", "corner", "points", "transients", "s", f"s at 1/{FINER} step",
                    "delay, largest", "slew, largest"], rows)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
