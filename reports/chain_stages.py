import argparse
import datetime
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from egcarry import chain, waveform
from egcarry.corners import CornerError, corner
from egcarry.kit import Kit, KitError
from egcarry.spice.run import RunError
from egcarry.runs import IdentityError, commit_of, percent, table

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "reports/chain_stages.py"
TITLE = "# Six-stage chain: STA against ngspice per stage"
ERRORS = "## Errors by run"
STAGE1 = "## Stage-1 capacitance by run"
RUN = "## Run: "
LABEL = re.compile(r"[A-Za-z0-9][A-Za-z0-9 ()._-]*")


class ReportError(Exception):
    pass


def what(row):
    return "in to out" if row.stage == 0 else f"{row.cell} {row.pin}"


def cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise ReportError(f"not a table row: '{line}'")
    return [cell.strip() for cell in line[1:-1].split("|")]


def shown(path, name):
    """A path as the report prints it, relative to the repository or NAME outside it."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix(), None
    except ValueError:
        return name, path


def origin(build):
    """Where the libraries and netlists come from, without a machine path."""
    text, outside = shown(build, "BUILD")
    if outside is None:
        return text, f"`{text}` is this work tree's build folder."
    inside = subprocess.run(["git", "-C", str(outside), "rev-parse", "--is-inside-work-tree"],
                            capture_output=True, text=True)
    if inside.returncode != 0 or inside.stdout.strip() != "true":
        return text, "BUILD is a build folder outside this repository, in no git work tree."
    return text, (f"BUILD is a build folder outside this repository, in a work tree at commit "
                  f"{commit_of(outside)}.")


def version(command, pattern):
    done = subprocess.run(command, capture_output=True, text=True)
    match = re.search(pattern, done.stdout + done.stderr)
    if done.returncode != 0 or match is None:
        raise ReportError(f"{' '.join(command)} gave no version")
    return match.group(1)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def library_comment(path):
    text = Path(path).read_text()
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    if cut is None:
        raise ReportError(f"{path}: no cell group after the header")
    comment = parse_liberty(text[: cut.start()] + "}\n")["comment"]
    if comment is None:
        raise ReportError(f"{path}: no library comment")
    return str(comment).strip('"')


# THE EXISTING REPORT
def read_report(path):
    """The labels in order, the two summary tables by label, and each run section's text."""
    if not path.is_file():
        return [], {}, {}, {}
    lines = path.read_text().splitlines()
    where = f"{path} is not as {SCRIPT} writes it"
    starts = [i for i, line in enumerate(lines) if line.startswith(RUN)]
    sections = {}
    for number, start in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else len(lines)
        label = lines[start][len(RUN):]
        if label in sections:
            raise ReportError(f"{where}: run '{label}' stands twice")
        sections[label] = "\n".join(lines[start:end]).rstrip()
    labels = list(sections)
    errors = summary(lines, ERRORS, 3, ("delay", "slew"), labels, where)
    stage1 = summary(lines, STAGE1, 1, ("written", "matched", "error"), labels, where)
    return labels, errors, stage1, sections


def summary(lines, heading, keys, kinds, labels, where):
    """A summary table, rows keyed by their first columns and then a cell per kind and label."""
    if heading not in lines:
        raise ReportError(f"{where}: no '{heading}'")
    start = lines.index(heading) + 1
    rows = []
    for line in lines[start:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            rows.append(cells(line))
    if len(rows) < 2:
        raise ReportError(f"{where}: '{heading}' has no table")
    head, body = rows[0], rows[2:]
    expected = [f"{kind}, {label}" for label in labels for kind in kinds]
    if head[keys:] != expected:
        raise ReportError(f"{where}: '{heading}' has columns {head[keys:]}, the runs give {expected}")
    values = {}
    for row in body:
        if len(row) != len(head):
            raise ReportError(f"{where}: '{heading}' row {row} has {len(row)} cells for {len(head)}")
        values[tuple(row[:keys])] = dict(zip(head[keys:], row[keys:]))
    return values


# THE RUN
def run(args):
    kit = Kit()
    at = corner(chain.CORNER, kit)
    result = chain.run_chain(kit, at, build=args.build, runs=args.runs, view=args.view)
    check = chain.stage1_check(kit, at, result.rows, build=args.build, runs=args.runs,
                               view=args.view)
    return kit, at, result, check


def section(args, label, kit, at, result, check):
    build, build_note = origin(args.build)
    runs, _ = shown(args.runs, "RUNS")
    command = (f"python {SCRIPT} --label '{label}' --build {build} --runs {runs} --view {args.view} "
               f"--output {shown(args.output, 'OUTPUT')[0]}")
    shape = waveform.read(chain.CONFIGURATION)
    points = {edge: len(shape.points) for edge in chain.EDGES}
    out = [
        f"{RUN}{label}",
        "",
        f"Made by `{command}` at commit {commit_of(ROOT)} on {datetime.date.today().isoformat()} "
        f"with OpenSTA {version(['sta', '-version'], r'([0-9][0-9.]*)')} and "
        f"ngspice {version(['ngspice', '-v'], r'ngspice-([0-9]+)')}. {build_note}",
        "",
        f"- Corner {at.name} ({at.vdd('core'):g} V, {at.temp} C), model section "
        f"{kit.model_section(at.process)}, {args.view} view.",
        "- The libraries are " + " and ".join(
            f"`{build}/lib/{at.name}/{p.name}` (sha256 {digest(p)}, comment \"{library_comment(p)}\")"
            for p in result.libraries) + ".",
        "- The netlists are " + " and ".join(f"`{build}/{Path(path).parent.name}/{Path(path).name}`"
                                   for path in result.netlists.values()) + ".",
        f"- The input source is the driver shape of `{shape.source}` (declared by "
        f"`{shape.configuration}`), built by `egcarry.waveform.pwl`, with {points['rise']} PWL "
        f"points a rising edge and {points['fall']} a falling one, and its 20-80 % time at in is "
        f"{1e3 * result.input_slews['rise']:.2f} ps (rise) and "
        f"{1e3 * result.input_slews['fall']:.2f} ps (fall) as ngspice measured it.",
        f"- The ngspice deck is kept as `{runs}/run/worker0/{result.deck.name}`, the STA script and "
        f"its log in `{runs}/sta/`.",
        "",
    ]
    out += table(
        ("input edge", "stage", "cell and pin", "output edge", "STA delay (ps)",
         "ngspice delay (ps)", "delay error", "STA slew (ps)", "ngspice slew (ps)", "slew error"),
        [(r.input_edge, r.stage or "path", what(r), r.output_edge,
          f"{1e3 * r.sta_delay:.2f}", f"{1e3 * r.spice_delay:.2f}", percent(r.delay_error),
          f"{1e3 * r.sta_slew:.2f}", f"{1e3 * r.spice_slew:.2f}", percent(r.slew_error))
         for r in result.rows])
    over = [r for r in chain.stage_rows(result.rows) if abs(r.delay_error) > chain.STAGE_BOUND]
    out += ["", f"Stages whose delay error passes {100 * chain.STAGE_BOUND:.0f} %, as their rows in "
            "signoff/pending would read (the row's edge is the chain's input edge):", ""]
    if over:
        out += ["```"] + [f"{r.key:<24}STA {percent(r.delay_error)} against ngspice, {r.cell} {r.pin} "
                          f"at {at.name}, {args.view} view ({SCRIPT}, run '{label}')" for r in over]
        out += ["```"]
    else:
        out += ["None."]
    out += [
        "",
        "Stage 1 into a plain capacitor, bisected until its delay equals stage 1's in the chain "
        f"({chain.CAPACITOR_LOW * 1e3:g} to {chain.CAPACITOR_HIGH * 1e3:g} fF, at most "
        f"{chain.CAPACITOR_STEPS} runs an edge, one transient a run, bracket under {chain.CAPACITOR_TOLERANCE * 1e3:g} fF), "
        "against the written capacitances of the stage-1 fanout (nand2_2 A and two inv_1 A). "
        "One more run at the matched capacitor gives the delay beside the target.",
        "",
    ]
    out += table(
        ("edge at n1", "stage-1 delay in the chain (ps)", "matched capacitor (fF)", "bisection runs",
         "delay at the matched capacitor (ps)", "written fanout (fF)", "error",
         f"within {100 * chain.STAGE1_BOUND:.0f} %"),
        [(edge, f"{1e3 * check.matches[edge].target:.2f}",
          f"{1e3 * check.comparisons[edge].matched:.3f}", check.matches[edge].bisection.evaluations,
          f"{1e3 * check.matches[edge].delay:.2f}", f"{1e3 * check.comparisons[edge].written:.3f}",
          percent(check.comparisons[edge].error), "yes" if check.comparisons[edge].passed else "no")
         for edge in chain.EDGES])
    errors = {(r.input_edge, str(r.stage or "path"), what(r)):
              {f"delay, {label}": percent(r.delay_error), f"slew, {label}": percent(r.slew_error)}
              for r in result.rows}
    stage1 = {(edge,): {f"written, {label}": f"{1e3 * check.comparisons[edge].written:.3f}",
                        f"matched, {label}": f"{1e3 * check.comparisons[edge].matched:.3f}",
                        f"error, {label}": percent(check.comparisons[edge].error)}
              for edge in chain.EDGES}
    return "\n".join(out), errors, stage1


# THE REPORT
def front(labels, errors, stage1):
    out = [
        TITLE,
        "",
        f"Generated by {SCRIPT}. Each run writes its own section and its own columns under its label "
        "(`--label`), and a run under a label that stands already replaces that label's figures, "
        "so the runs before and after a change of the method stand side by side.",
        "",
        "## The chain",
        "",
        f"- At {chain.CORNER}: in, inv_1 (stage 1), nand2_2 A with B high (2), inv_1 (3), nand2_2 B "
        "with A high (4), inv_1 (5), inv_1 (6), out. Every stage output also drives two inv_1 "
        f"inputs whose outputs are unloaded, out carries {chain.LOAD * 1e3:g} fF, and the input "
        f"slew is {chain.SLEW * 1e3:g} ps.",
        "- OpenSTA times `tests/cases/chain/chain.v` with `tests/cases/chain/chain.tcl` on the "
        "corner's per-cell libraries. ngspice simulates `tests/cases/chain/chain.sp` on the "
        "netlists of the view, both input edges in one transient.",
        "- A stage's delay runs from its input's 50 % to its output's 50 %, its slew is its "
        "output's 20-80 % time, thresholds as read from the shipped header. The whole path runs "
        "from in to out, and its slew is that of out.",
        "- Errors are STA / ngspice - 1, so a positive error means STA is slow. The whole path is "
        f"held within {100 * chain.PATH_BOUND:.0f} % (the specification's timed-path bound), and a "
        f"stage past {100 * chain.STAGE_BOUND:.0f} % in delay stands in signoff/pending.",
        "",
        ERRORS,
        "",
    ]
    head = ["input edge", "stage", "cell and pin"]
    head += [f"{kind}, {label}" for label in labels for kind in ("delay", "slew")]
    out += table(head, [(*key, *(errors[key][h] for h in head[3:])) for key in errors])
    out += ["", STAGE1, "", "Written stage-1 fanout and matched plain capacitor in fF, error "
            "written / matched - 1.", ""]
    head = ["edge at n1"]
    head += [f"{kind}, {label}" for label in labels for kind in ("written", "matched", "error")]
    out += table(head, [(*key, *(stage1[key][h] for h in head[1:])) for key in stage1])
    return out


def merge(old, new, label):
    """Old summary rows with the label's columns replaced or added. The row keys must agree."""
    if old and set(old) != set(new):
        raise ReportError(f"the report's rows {sorted(old)} differ from this run's {sorted(new)}")
    merged = {}
    for key in new:
        row = {h: v for h, v in old.get(key, {}).items() if not h.endswith(f", {label}")}
        row.update(new[key])
        merged[key] = row
    return merged


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    top = argparse.ArgumentParser(description="the six-stage chain, STA against ngspice per stage")
    top.add_argument("--label", required=True, help="the run's column, e.g. before")
    top.add_argument("--build", default="build", help="build folder with lib/ and extracted/")
    top.add_argument("--runs", default="build/chain", help="run folders of ngspice and STA")
    top.add_argument("--view", default="extracted", choices=("extracted", "schematic"))
    top.add_argument("--output", default="reports/chain_stages.md")
    args = top.parse_args(argv)
    os.chdir(ROOT)
    if LABEL.fullmatch(args.label) is None:
        print(f"chain_stages: label '{args.label}' must be letters, digits, spaces and ()._-",
              file=sys.stderr)
        return 2

    output = Path(args.output)
    try:
        labels, errors, stage1, sections = read_report(output)
        kit, at, result, check = run(args)
        text, new_errors, new_stage1 = section(args, args.label, kit, at, result, check)
    except (ReportError, IdentityError, chain.ChainError, KitError, CornerError, RunError, OSError) as error:
        print(f"chain_stages: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    if args.label not in labels:
        labels.append(args.label)
    sections[args.label] = text
    try:
        errors = merge(errors, new_errors, args.label)
        stage1 = merge(stage1, new_stage1, args.label)
    except ReportError as error:
        print(f"chain_stages: {error}", file=sys.stderr)
        return 1
    lines = front(labels, errors, stage1)
    for label in labels:
        lines += ["", sections[label]]
    output.write_text("\n".join(lines) + "\n")
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
