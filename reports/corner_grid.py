import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from egcarry.cells import CELLS
from egcarry.corners import SHIPPED_TEMPERATURES, grid, parse_name
from egcarry.runs import IdentityError, identity, table
from egcarry.waveform import WaveformError, configurations, judging, read

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "reports/corner_grid.py"

# THE FULL GRID
# The specification's command over all 36 corners (architecture section 2), each corner driven by
# the shape of the configuration that judges it.
SUPPLIES = "nom,0.8,0.6"
TEMPERATURES = "-55,-40,25,125"

# LINES OF CHAR
TOTAL = re.compile(r"^char: (?P<transients>[0-9]+) transients in (?P<runs>[0-9]+) ngspice runs, "
                   r"(?P<wall>[0-9.]+) s wall with -j (?P<jobs>[0-9]+)$")
UNIT = re.compile(r"^(?P<cell>sg13g2_\w+) at (?P<corner>[a-z]+_[0-9.nom]+_-?[0-9]+)(?: \(models extrapolated\))?: "
                  r"(?P<verdict>written|left out), (?P<transients>[0-9]+) transients$")
LEFT_OUT = re.compile(r"^left out: (?P<cell>sg13g2_\w+) at (?P<corner>\S+): (?P<reason>.*)$")


class GridError(Exception):
    pass


def parse_char(text):
    """Totals, each unit's verdict and transients, and the reasons of cells left out."""
    totals = [TOTAL.match(line) for line in text.splitlines()]
    totals = [m for m in totals if m]
    if len(totals) != 1:
        raise GridError(f"char printed {len(totals)} total lines, one expected")
    units = {}
    for line in text.splitlines():
        m = UNIT.match(line)
        if m:
            units[(m["cell"], m["corner"])] = (m["verdict"], int(m["transients"]))
    reasons = {(m["cell"], m["corner"]): m["reason"]
               for m in (LEFT_OUT.match(line) for line in text.splitlines()) if m}
    return {key: int(totals[0][key]) if key != "wall" else float(totals[0][key])
            for key in ("transients", "runs", "wall", "jobs")}, units, reasons


def signoff(configuration, environment, log):
    """Verdict line and the failed items of one configuration, from its report.json."""
    with open(log, "w") as handle:
        done = subprocess.run(["signoff", "run", configuration], stdout=handle, stderr=subprocess.STDOUT,
                              env=environment)
    lines = Path(log).read_text().splitlines()
    verdict = lines[-1] if lines else "(no output)"
    name = Path(configuration).stem
    report = Path("build") / "signoff" / name / "report.json"
    try:
        data = json.loads(report.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise GridError(f"signoff run {configuration} left no report ({error}): {verdict}")
    failed = [(check, item["name"], item.get("text", ""))
              for check, body in data["checks"].items() for item in body.get("items", [])
              if item["status"] == "fail"]
    failed += [(check, "", "; ".join(body.get("notes", []))) for check, body in data["checks"].items()
               if body["status"] == "fail" and not body.get("items")]
    return verdict, done.returncode, failed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    top = argparse.ArgumentParser(description="corner grid: the seven cells at all 36 corners, once, "
                                              "then signoff on every configuration that judges them")
    top.add_argument("-j", "--jobs", type=int, required=True, help="ngspice runs at once")
    top.add_argument("--output", default="reports/corner_grid.md")
    args = top.parse_args(argv)
    os.chdir(ROOT)

    try:
        command, commit, date = identity(ROOT, SCRIPT, argv)
        names = grid()
        shapes = judging(names)
        folder = Path("build") / "corner_grid"
        folder.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}:{os.environ.get('PATH', '')}")

        # CHAR
        char_command = [sys.executable, "-m", "egcarry", "char", "--cells", ",".join(CELLS),
                        "--vdd", SUPPLIES, "--temp", TEMPERATURES, "-j", str(args.jobs)]
        shown = f"python -m egcarry char --cells {','.join(CELLS)} --vdd {SUPPLIES} --temp {TEMPERATURES} -j {args.jobs}"
        log = folder / "char.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        started = time.time()
        with open(log, "w") as handle:
            done = subprocess.run(char_command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
        wall = time.time() - started
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        if done.returncode not in (0, 3):
            raise GridError(f"char ended with status {done.returncode}: {log}")
        totals, units, reasons = parse_char(log.read_text())
        missing = [(c, k) for k in names for c in CELLS if (c, k) not in units]
        if missing:
            raise GridError(f"char printed no verdict for {len(missing)} units, first {missing[0]}: {log}")

        # SIGNOFF
        verdicts = {}
        for configuration in configurations():
            verdicts[configuration] = signoff(configuration, environment,
                                              folder / f"signoff.{Path(configuration).stem}.log")
    except (IdentityError, WaveformError, GridError, OSError, KeyError) as error:
        print(f"corner_grid: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    lines = report(command, commit, date, shown, names, shapes, totals, units, reasons, verdicts, wall, cpu)
    Path(args.output).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.output}")
    return 0


def report(command, commit, date, shown, names, shapes, totals, units, reasons, verdicts, wall, cpu):
    run = f"`{command}` at commit {commit}"
    lines = [
        "# Corner grid: the seven cells at all 36 corners",
        "",
        f"Generated by {SCRIPT} with `{command}` at commit {commit} on {date}. Extracted view. The "
        "Liberty files of this run are not committed. Architecture sections 2, 5 and 12.",
        "",
        "## The run",
        "",
        f"- Command: `{shown}`, each corner driven by the shape of the configuration that judges it.",
        f"- {totals['transients']} transients in {totals['runs']} ngspice runs.",
        f"- Wall time {wall:.0f} s with -j {totals['jobs']}. CPU time of char and its ngspice children "
        f"{cpu:.0f} s ({cpu / 3600:.2f} CPU-hours).",
        f"- Then `signoff run` on each of the {len(verdicts)} configurations that judge the grid.",
        "",
        "## Corners",
        "",
        f"Cells written of {len(CELLS)}, transients of the corner's units and the failed signoff items "
        f"that name the corner. Run {run}.",
        "",
    ]
    rows = []
    for name in names:
        configuration = shapes[name].configuration
        written = sum(1 for c in CELLS if units[(c, name)][0] == "written")
        transients = sum(units[(c, name)][1] for c in CELLS)
        _, _, failed = verdicts[configuration]
        here = [f"{check} {item}" for check, item, _ in failed if f"/{name}/" in f"/{item}/"]
        low, high = SHIPPED_TEMPERATURES
        temp = parse_name(name)[2]
        label = f"{name} (models extrapolated)" if temp < low or temp > high else name
        rows.append((label, configuration, f"{written}", transients, "; ".join(here) or "none"))
    lines += table(("corner", "configuration", "cells written", "transients", "failed signoff items"), rows)
    lines += ["", "## Configurations", ""]
    rows = [(configuration, f"`{verdict}`", code, len(failed))
            for configuration, (verdict, code, failed) in verdicts.items()]
    lines += table(("configuration", "last line", "exit status", "failed items"), rows)
    if reasons:
        lines += ["", "## Cells left out by char", ""]
        lines += table(("cell", "corner", "reason"),
                       [(c, k, reason.replace(f"{ROOT}/", "")) for (c, k), reason in sorted(reasons.items())])
    failed_rows = [(configuration, check, item or "(check)", text[:200])
                   for configuration, (_, _, failed) in verdicts.items() for check, item, text in failed]
    if failed_rows:
        lines += ["", "## Failed signoff items", ""]
        lines += table(("configuration", "check", "item", "text"), failed_rows)
    return lines


if __name__ == "__main__":
    sys.exit(main())
