import csv
import io
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

from .. import paths
from .. import waveform as waveforms
from ..cells import CELLS
from ..corners import Corner, CornerError, parse_name
from ..files import write_whole
from ..liberty import corner_library
from ..liberty.writer import LibertyError, check_provenance
from . import verilog
from .graph import DESIGNS

ROOT = Path(__file__).resolve().parent.parent.parent
WALKER = ROOT / "tcl" / "adders_sta.tcl"

# The input transition is this cell's FO4 slew, and the output load FANOUT of its A pins.
DRIVER = paths.DRIVER
FANOUT = 4

EDGES = ("rise", "fall")
TIMING_COLUMNS = ("design", "corner", "arrival", "endpoint", "edge", "stages", "extrapolation")


class StaError(Exception):
    pass


# INPUTS OF A CORNER
def input_transition(build, corner):
    """The FO4 slews (ns) of sg13g2_inv_1 at the corner from its char record, per edge."""
    try:
        return paths.fo4_slews(build, corner)
    except paths.PathError as error:
        raise StaError(str(error))


def output_load(build, corner):
    """FANOUT sg13g2_inv_1 A pins (pF) from our written library at the corner, each at the larger of
    its rise_capacitance and fall_capacitance."""
    library = Path(build) / "lib" / corner / f"{DRIVER}.lib"
    if not library.is_file():
        raise StaError(f"{library} missing: run 'egcarry char' for {DRIVER} at {corner}")
    try:
        parsed = paths.read_library(library)
        return FANOUT * max(paths.pin_value(parsed, library, DRIVER, "A", f"{edge}_capacitance") for edge in EDGES)
    except paths.PathError as error:
        raise StaError(str(error))


def extrapolated(corner):
    """Whether the corner's temperature lies outside the kit's shipped range (egcarry.corners)."""
    try:
        process, factor, temp = parse_name(corner)
    except CornerError as error:
        raise StaError(str(error))
    return Corner(corner, process, factor, temp, supplies={}).extrapolated


def check_libraries(build, corners):
    """Every cell's per-cell library at every corner, else an error naming the corner and the cells
    left out (design review, finding 10)."""
    for corner in corners:
        found = {path.stem for path in corner_library.per_cell(build, corner)}
        missing = [name for name in CELLS if name not in found]
        if missing:
            raise StaError(f"corner {corner} has no written library of {', '.join(missing)}: the "
                           "adders are not timed or bound there")


# THE WALKER
def _tcl_word(text):
    text = str(text)
    if re.search(r"[{}\\\s\[\]$\"]", text):
        raise StaError(f"'{text}' holds a brace, bracket, dollar, quote, backslash or space that the "
                       "Tcl cannot take")
    return "{" + text + "}"


def script(design, width, corner, view, libraries, netlist, spef, slews, load, json_path, sdf):
    """The job's Tcl: the walker's variables, then the walker."""
    return "\n".join([
        f"# {design} at {corner}, filled by egcarry/adders/sta.py.",
        f"set design {_tcl_word(design)}",
        f"set width {int(width)}",
        f"set corner {_tcl_word(corner)}",
        f"set view {_tcl_word(view)}",
        f"set extrapolation {int(extrapolated(corner))}",
        "set libraries [list " + " ".join(_tcl_word(Path(p).resolve()) for p in libraries) + "]",
        f"set netlist {_tcl_word(Path(netlist).resolve())}",
        "set spef " + ("{}" if spef is None else _tcl_word(Path(spef).resolve())),
        f"set rise_slew {slews['rise']:.9g}",
        f"set fall_slew {slews['fall']:.9g}",
        f"set load {load:.9g}",
        f"set json {_tcl_word(Path(json_path).resolve())}",
        f"set sdf {_tcl_word(Path(sdf).resolve())}",
        f"source {_tcl_word(WALKER)}",
        "",
    ])


def check_log(text, where):
    """Any OpenSTA warning or error fails the corner, black boxes (198 and 199) above all."""
    for line in text.splitlines():
        if line.startswith("Warning") or line.startswith("Error"):
            raise StaError(f"sta said '{line.strip()}': {where}")


def walk(design, width, corner, view, libraries, netlist, spef, slews, load, folder, json_path, sdf,
         sta="sta"):
    """Run the walker in the folder and read its JSON back."""
    program = shutil.which(sta)
    if program is None:
        raise StaError(f"{sta} not found on PATH")
    for name, value in (("rise", slews.get("rise")), ("fall", slews.get("fall")), ("load", load)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise StaError(f"{name} {value!r} is not a positive number")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    Path(json_path).unlink(missing_ok=True)
    tcl = folder / "sta.tcl"
    tcl.write_text(script(design, width, corner, view, libraries, netlist, spef, slews, load, json_path, sdf))
    done = subprocess.run([program, "-no_init", "-no_splash", "-exit", tcl.name], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = folder / "sta.log"
    log.write_text(done.stdout + done.stderr)
    where = f"script {tcl}, log {log}"
    check_log(done.stdout + done.stderr, where)
    if done.returncode != 0:
        raise StaError(f"sta exited {done.returncode}: {where}")
    if done.stderr.strip():
        raise StaError(f"sta wrote to stderr '{done.stderr.strip().splitlines()[0]}': {where}")
    try:
        text = Path(json_path).read_text()
    except OSError as error:
        raise StaError(f"{json_path}: not written ({error.strerror or error}): {where}")
    return read_path(text, str(json_path))


def time(design, width, corner, build, spef, output=None, view="extracted", without_wires=False, sta="sta"):
    """The slowest path of build/adders/W/DESIGN.v at the corner on its per-cell libraries and the
    SPEF, written as OUTPUT/DESIGN.CORNER.path.json with its SDF beside it (OUTPUT is
    build/adders/W unless given). spef None is refused unless without_wires is set."""
    if design not in DESIGNS:
        raise StaError(f"design {design!r} is not one of {', '.join(DESIGNS)}")
    build = Path(build)
    netlist = build / "adders" / str(width) / f"{design}.v"
    if not netlist.is_file():
        raise StaError(f"{netlist} missing: run 'egcarry adders --width {width}'")
    if spef is None and not without_wires:
        raise StaError(f"{design} at {corner}: no SPEF given")
    if spef is not None and not Path(spef).is_file():
        raise StaError(f"{spef} missing: the wire model writes it")
    check_libraries(build, [corner])

    # Libraries of the cells used, each of the view and the corner's driver shape.
    try:
        used = sorted({i.cell for i in verilog.parse(netlist.read_text(), str(netlist)).instances})
    except verilog.VerilogError as error:
        raise StaError(str(error))
    try:
        shape = waveforms.judging([corner])[corner].source
    except waveforms.WaveformError as error:
        raise StaError(str(error))
    libraries = [build / "lib" / corner / f"{name}.lib" for name in used]
    for library in libraries:
        try:
            check_provenance(library, view, shape)
        except LibertyError as error:
            raise StaError(str(error))

    output = Path(output) if output is not None else build / "adders" / str(width)
    return walk(design, width, corner, view, libraries, netlist, spef, input_transition(build, corner),
                output_load(build, corner), output / "sta" / f"{design}.{corner}",
                output / f"{design}.{corner}.path.json", output / f"{design}.{corner}.sdf", sta)


# READING THE WALKER'S JSON
PATH_KEYS = {"design": str, "width": int, "corner": str, "view": str, "extrapolation": bool,
             "input_transition": dict, "output_load": float, "startpoint": str, "start_edge": str,
             "endpoint": str, "end_edge": str, "arrival": float, "as_is": float, "stages": list,
             "sdf": str}
STAGE_KEYS = {"instance": str, "cell": str, "input": str, "output": str, "input_net": str,
              "output_net": str, "input_edge": str, "edge": str, "input_arrival": float,
              "arrival": float, "delay": float, "input_slew": float, "slew": float, "arc_slew": float,
              "as_is_slew": float, "load": float, "when": list, "ties": dict}
POSITIVE = ("input_slew", "slew", "arc_slew", "as_is_slew", "load")
# The stage's delay against its two arrivals, all printed to 9 digits.
STEP_MATCH = 1e-6         # ns


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _typed(data, keys, what):
    if not isinstance(data, dict):
        raise StaError(f"{what} is not an object")
    missing = [key for key in keys if key not in data]
    if missing:
        raise StaError(f"{what} has no {', '.join(missing)}")
    for key, kind in keys.items():
        value = data[key]
        good = (_number(value) if kind is float else
                isinstance(value, int) and not isinstance(value, bool) if kind is int else
                isinstance(value, kind) and (kind is not str or value != ""))
        if not good:
            raise StaError(f"{what}: {key} is {value!r}, not a {'non-empty ' if kind is str else ''}"
                           f"{kind.__name__}")


def _edge(value, what):
    if value not in EDGES:
        raise StaError(f"{what} is {value!r}, not rise or fall")


def read_path(text, where="path"):
    """The walker's JSON, every stage with its edges, arcs, arrivals and slews, on one chain of
    nets and edges from the startpoint to the endpoint. The record as a dict."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise StaError(f"{where}: not JSON ({error})")
    _typed(data, PATH_KEYS, where)
    transition = data["input_transition"]
    if sorted(transition) != sorted(EDGES) or not all(_number(v) and v > 0 for v in transition.values()):
        raise StaError(f"{where}: input_transition {transition!r} is not a positive rise and fall")
    for key in ("output_load", "arrival", "as_is"):
        if not data[key] > 0:
            raise StaError(f"{where}: {key} {data[key]!r} is not positive")
    _edge(data["start_edge"], f"{where}: start_edge")
    _edge(data["end_edge"], f"{where}: end_edge")
    if not data["stages"]:
        raise StaError(f"{where}: no stage")
    net, edge, arrival = data["startpoint"], data["start_edge"], 0.0
    for number, stage in enumerate(data["stages"], 1):
        what = f"{where}, stage {number}"
        _typed(stage, STAGE_KEYS, what)
        for key in ("input_edge", "edge"):
            _edge(stage[key], f"{what}: {key}")
        for key in POSITIVE:
            if not stage[key] > 0:
                raise StaError(f"{what}: {key} {stage[key]!r} is not positive")
        if not stage["when"] or not all(isinstance(w, str) for w in stage["when"]):
            raise StaError(f"{what}: when {stage['when']!r} is not a list of the arcs' when")
        if not all(isinstance(k, str) and type(v) is int and v in (0, 1) for k, v in stage["ties"].items()):
            raise StaError(f"{what}: ties {stage['ties']!r} are not pins tied to 0 or 1")
        if stage["input_net"] != net or stage["input_edge"] != edge:
            raise StaError(f"{what}: enters on {stage['input_net']} {stage['input_edge']}, the path "
                           f"arrives on {net} {edge}")
        if not stage["input_arrival"] >= arrival - STEP_MATCH:
            raise StaError(f"{what}: input arrival {stage['input_arrival']} ns before the last stage's "
                           f"{arrival} ns")
        if abs(stage["arrival"] - stage["input_arrival"] - stage["delay"]) > STEP_MATCH or stage["delay"] < 0:
            raise StaError(f"{what}: delay {stage['delay']} ns is not arrival {stage['arrival']} ns less "
                           f"input arrival {stage['input_arrival']} ns")
        net, edge, arrival = stage["output_net"], stage["edge"], stage["arrival"]
    if (net, edge) != (data["endpoint"], data["end_edge"]):
        raise StaError(f"{where}: the last stage leaves on {net} {edge}, the endpoint is "
                       f"{data['endpoint']} {data['end_edge']}")
    if not data["arrival"] >= arrival - STEP_MATCH:
        raise StaError(f"{where}: arrival {data['arrival']} ns before the last stage's {arrival} ns")
    return data


def load_path(file):
    try:
        text = Path(file).read_text()
    except OSError as error:
        raise StaError(f"{file}: cannot be read ({error.strerror or error})")
    return read_path(text, str(file))


# SELECTIONS
def _arrival(path, what):
    value = path.get("arrival") if isinstance(path, dict) else None
    if not (_number(value) and value > 0):
        raise StaError(f"{what}: arrival {value!r} is not a positive number")
    return value


def slowest(found):
    """The path with the largest arrival, the first of equal ones."""
    found = list(found)
    if not found:
        raise StaError("no path to choose from")
    best = None
    for index, path in enumerate(found):
        arrival = _arrival(path, f"path {index + 1}")
        if best is None or arrival > best[0]:
            best = (arrival, path)
    return best[1]


def worst_corner(results, declared, build):
    """The declared corner whose path has the largest arrival, the first of equal ones. Every
    declared corner needs its libraries and its result, and no result may come from another
    corner, so that a missing corner fails by name instead of moving the answer."""
    declared = list(declared)
    if not declared:
        raise StaError("no corner declared")
    check_libraries(build, declared)
    missing = [corner for corner in declared if corner not in results]
    if missing:
        raise StaError(f"corner {', '.join(missing)} declared but not timed")
    extra = sorted(set(results) - set(declared))
    if extra:
        raise StaError(f"corner {', '.join(extra)} timed but not declared")
    best = None
    for corner in declared:
        arrival = _arrival(results[corner], f"corner {corner}")
        if results[corner].get("corner") != corner:
            raise StaError(f"corner {corner}: the result is of corner {results[corner].get('corner')!r}")
        if best is None or arrival > best[0]:
            best = (arrival, corner)
    return best[1]


# TIMING TABLE
def timing_row(path):
    """One row of timing.csv from a path record, the extrapolation mark from the corner's name."""
    mark = extrapolated(path["corner"])
    if path.get("extrapolation") is not mark:
        raise StaError(f"{path['design']} at {path['corner']}: extrapolation {path.get('extrapolation')!r}, "
                       f"the corner's temperature gives {mark}")
    return {"design": path["design"], "corner": path["corner"], "arrival": f"{path['arrival']:.6f}",
            "endpoint": path["endpoint"], "edge": path["end_edge"], "stages": len(path["stages"]),
            "extrapolation": "extrapolated" if mark else ""}


def write_timing_csv(folder, rows):
    """FOLDER/timing.csv, a row a design and corner: arrival (ns), endpoint, its edge, the stage
    count and the mark of a corner whose models are extrapolated."""
    stream = io.StringIO()
    writer = csv.DictWriter(stream, TIMING_COLUMNS, lineterminator="\n")
    writer.writeheader()
    for path in rows:
        writer.writerow(timing_row(path))
    return write_whole(Path(folder) / "timing.csv", stream.getvalue())
