import argparse
import json
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

from egcarry import char, paths
from egcarry.cells import CELLS
from egcarry.char import capacitance
from egcarry.corners import corner as corner_named
from egcarry.files import write_whole
from egcarry.kit import Kit
from egcarry.liberty import writer
from egcarry.runs import identity, table
from egcarry.spice.run import Runner

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "reports/pin_capacitance.py"
CORNERS = ("typ_nom_25", "slow_nom_125", "fast_nom_-40", "slow_0.6_-55")
EDGES = ("rise", "fall")


# LIBRARIES OF EACH DEFINITION
def write_libraries(kit, build, study, corner, definition):
    """The corner's per-cell libraries with every pin written by the definition."""
    for name in CELLS:
        record = char.load(corner, name, build)
        for pin, values in record["capacitance"].items():
            if definition not in values["candidates"]:
                raise SystemExit(f"{record['record']}: pin {pin} has no {definition} candidate "
                                 f"({values['candidate_failures'].get(definition, 'not measured')})")
            rise, fall = (values["candidates"][definition][edge] for edge in EDGES)
            values.update(rise_capacitance=rise, fall_capacitance=fall, capacitance=(rise + fall) / 2)
        writer.write(record, kit.core_header(record["process"]), kit.area(name), study / definition)
    return study / definition / "lib" / corner


# ONE PATH AT ONE CORNER
def time_case(kit, build, study, corner, case, folders, runner):
    """ngspice once, then STA on each definition's libraries: definition -> stage table rows, and
    the definition check of stage 1 for the definitions that have one."""
    slews = paths.fo4_slews(build, corner.name)
    s = paths.setting(kit, corner, case.cells(), "extracted", build)
    measured, _ = paths.spice(s, case, slews, runner)
    rows, checks = {}, {}
    for definition, folder in folders.items():
        sta = study / "sta" / definition / corner.name
        walked, _, _ = paths.run_sta(case, paths.libraries(folder, case, "extracted", s.shape.source), sta, slews)
        rows[definition] = paths.stage_table(case, corner.name, walked, measured)
        if definition in paths.PLACE and len(case.stages) > 1:
            found = SimpleNamespace(case=case, rows=rows[definition], slews=slews)
            checks[definition] = paths.definition_check(kit, corner, found, runner, folder, definition,
                                                        "extracted", build)
    return rows, checks


# FIGURES
def errors(rows, uses, corners=CORNERS, input_edge=None):
    """Stage and whole-path delay errors of the rows of the given uses, corners and input edge."""
    chosen = [row for row in rows if row["use"] in uses and row["corner"] in corners
              and (input_edge is None or row["input_edge"] == input_edge)]
    return ([row["delay_error"] for row in chosen if row["stage"] != 0],
            [row["delay_error"] for row in chosen if row["stage"] == 0])


def percent(value):
    return f"{100 * value:+.1f} %"


def spread(values):
    return f"{percent(min(values))} to {percent(max(values))}, median {percent(statistics.median(values))}"


def main(argv):
    parser = argparse.ArgumentParser(description="pin-capacitance definitions on the training paths")
    parser.add_argument("--build", default="build")
    parser.add_argument("--run", required=True, help="the run that made the build folder, as it is to be named")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "reports" / "pin_capacitance.md"))
    args = parser.parse_args(argv)
    command, commit, day = identity(ROOT, SCRIPT, argv)
    build = Path(args.build)
    study = build / "study"
    kit = Kit()
    corners = [corner_named(name, kit) for name in args.corners.split(",")]
    definitions = list(capacitance.DEFINITIONS)
    cases = paths.cases()

    # LIBRARIES
    folders = {k.name: {d: write_libraries(kit, build, study, k.name, d) for d in definitions}
               for k in corners}

    # PATHS
    runner = Runner(kit, jobs=args.jobs, build=study)
    units = [(k, case) for k in corners for case in cases]
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            found = list(pool.map(lambda unit: time_case(kit, build, study, unit[0], unit[1],
                                                         folders[unit[0].name], runner), units))
    finally:
        runner.close()
    rows = {d: [] for d in definitions}
    checks = {d: [] for d in paths.PLACE}
    for (k, case), (by_definition, by_check) in zip(units, found):
        for definition, table_rows in by_definition.items():
            rows[definition] += [dict(row.__dict__, use=case.use, delay_error=row.delay_error,
                                      slew_error=row.slew_error) for row in table_rows]
        for definition, comparisons in by_check.items():
            checks[definition] += [dict(c.__dict__, error=c.error) for c in comparisons.values()]
    write_whole(study / "pin_capacitance.json", json.dumps({"rows": rows, "checks": checks}, indent=1))

    # CHOICE
    names = [k.name for k in corners]
    chosen, judged = capacitance.choose({d: errors(rows[d], ("choose",), names) for d in definitions})

    # REPORT
    lines = [
        "# Pin capacitance: the definitions on the training paths",
        "",
        f"Made by `{command}` at commit {commit} on {day}, from the build of run {args.run}, extracted "
        f"view. Each path runs once in ngspice and once in OpenSTA for each definition, with the "
        f"corner's FO4 slews at its input. Errors are STA over ngspice, less one.",
        "",
        "## Choosing paths",
        "",
    ]
    head = ["definition", "corner", "input", "worst stage", "whole paths"]
    body = []
    for d in definitions:
        for name in names:
            for input_edge in EDGES:
                stages, whole = errors(rows[d], ("choose",), (name,), input_edge)
                body.append([d, name, input_edge, percent(max(stages, key=abs)), spread(whole)])
    lines += table(head, body) + [""]
    lines += table(["definition", "worst stage", "median whole path", "centred within 2 %"],
                   [[d, percent(judged[d]["worst_stage"]), percent(judged[d]["median_path"]),
                     "yes" if judged[d]["centred"] else "no"] for d in definitions])
    lines += ["", f"Chosen: {chosen}, {capacitance.DEFINITIONS[chosen]}.", "", "## Showing paths and the chain", ""]
    body = []
    for use in ("show", "case"):
        for case in [c for c in cases if c.use == use]:
            for name in names:
                for d in definitions:
                    picked = [row for row in rows[d] if row["path"] == case.name and row["corner"] == name]
                    whole = {row["input_edge"]: row["delay_error"] for row in picked if row["stage"] == 0}
                    worst = max((row["delay_error"] for row in picked if row["stage"] != 0), key=abs)
                    body.append([case.name, name, d + (" (chosen)" if d == chosen else ""),
                                 percent(whole["rise"]), percent(whole["fall"]), percent(worst)])
    lines += table(["path", "corner", "definition", "whole path, rise input", "whole path, fall input",
                    "worst stage"], body)
    lines += ["", "## Each definition on its own terms", "",
              f"Stage 1 of each path alone, driven by the same source, into {len(paths.FACTORS)} plain "
              f"capacitors from {paths.FACTORS[0]:g} to {paths.FACTORS[-1]:g} times the written fanout. "
              f"The capacitor that gives it the path's own figure (50 % delay or 80 % crossing) "
              f"against the written sum of its fanout, written over matched less one.", ""]
    body = []
    for definition, found_checks in checks.items():
        for name in names:
            picked = [c["error"] for c in found_checks if c["corner"] == name]
            body.append([definition, name, len(picked), spread(picked),
                         sum(abs(e) <= paths.DEFINITION_BOUND for e in picked)])
    lines += table(["definition", "corner", "path edges", "written over matched", "within 5 %"], body)
    lines += ["", "## Written values of each definition", ""]
    body = []
    for name in names:
        for cell in CELLS:
            record = char.load(name, cell, build)
            for pin, values in sorted(record["capacitance"].items()):
                c = values["candidates"]
                body.append([name, cell, pin] + [f"{1e3 * c[d]['rise']:.3f} / {1e3 * c[d]['fall']:.3f}"
                                                 if d in c else "failed" for d in definitions])
    lines += table(["corner", "cell", "pin"] + [f"{d}, fF rise / fall" for d in definitions], body)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"chosen {chosen}; report {args.out}")


if __name__ == "__main__":
    main(sys.argv[1:])
