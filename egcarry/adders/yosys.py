import json
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SMALL_ADDER = ROOT / "tests" / "cases" / "adders" / "small_adder.v"
REFERENCE = "adder_reference"
PROVED = "SAT proof finished - no model found: SUCCESS!"
FAILED = "SAT proof finished - model found: FAIL!"
MODULE = re.compile(r"^\s*module\s+(\w+)", re.M)
LIBRARY_CELL = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', re.M)
INSTANCE = re.compile(r"^\s*(\w+)\s+\\?[\w\[\]$]+\s*\(\s*\.", re.M)
MISSING = re.compile(r"Module `\\?(\S+)' referenced in module `\\?(\S+)' in cell `\\?(\S+)' "
                     r"is not part of the design")


class YosysError(Exception):
    pass


# ONE YOSYS RUN
def _word(path):
    """A file path as one word of a Yosys script."""
    text = str(Path(path).resolve())
    if re.search(r'[\s"\\;#]', text):
        raise YosysError(f"path '{text}' holds a space, quote, backslash, semicolon or hash that a "
                         f"Yosys script cannot take")
    return text


def run(name, lines, folder, yosys="yosys"):
    """Run the script, keep it and its log in the folder and return the log's text. A Yosys
    warning fails the run. ABC's own warnings come prefixed with 'ABC:' and do not."""
    program = shutil.which(yosys)
    if program is None:
        raise YosysError(f"{yosys} not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{name}.ys"
    script.write_text("\n".join(lines) + "\n")
    done = subprocess.run([program, "-s", script.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = folder / f"{name}.log"
    text = done.stdout + done.stderr
    log.write_text(text)
    where = f"script {script}, log {log}"
    if done.returncode != 0:
        errors = [line for line in text.splitlines() if line.startswith("ERROR:")]
        raise YosysError(f"yosys exited {done.returncode}" + (f" with '{errors[0]}'" if errors else "")
                         + f": {where}")
    warnings = [line for line in text.splitlines() if line.startswith("Warning:")]
    if warnings:
        raise YosysError(f"yosys warned {len(warnings)} times, first '{warnings[0]}': {where}")
    return text


def module_of(netlist):
    """The one module of a netlist file."""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise YosysError(f"{netlist}: cannot be read ({getattr(error, 'strerror', None) or error})")
    found = MODULE.findall(text)
    if len(found) != 1:
        raise YosysError(f"{netlist}: holds {len(found)} modules, not one")
    return found[0]


def cells_of(liberty):
    """The cell names of a Liberty file."""
    try:
        return sorted(set(LIBRARY_CELL.findall(Path(liberty).read_text())))
    except (OSError, UnicodeDecodeError) as error:
        raise YosysError(f"{liberty}: cannot be read ({getattr(error, 'strerror', None) or error})")


def _statistics(path, module):
    """Cell counts by type and area of the module from Yosys's JSON statistics."""
    try:
        found = json.loads(path.read_text())["modules"]["\\" + module]
        return {"cells": dict(found["num_cells_by_type"]), "area": float(found["area"])}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise YosysError(f"{path}: no statistics of module {module} ({error})")


# CORRECTNESS
def reference(width):
    """The behavioural adder that the netlist must equal, with the netlist's ports."""
    return "\n".join([
        f"module {REFERENCE} (a, b, s, co);",
        f"  input [{width - 1}:0] a;",
        f"  input [{width - 1}:0] b;",
        f"  output [{width - 1}:0] s;",
        "  output co;",
        "  assign {co, s} = a + b;",
        "endmodule",
        "",
    ])


def prove(netlist, width, liberty, folder):
    """Prove with SAT that the netlist's {co, s} equals a + b for every a and b of the width.
    The cells' logic comes from the Liberty's function attributes (read without -lib), so the
    combined library of any written corner serves."""
    if not isinstance(width, int) or width < 1:
        raise YosysError(f"width {width!r} is not a whole number of bits")
    if not Path(liberty).is_file():
        raise YosysError(f"{liberty}: no such library")
    module = module_of(netlist)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    behaviour = folder / f"{REFERENCE}_{width}.v"
    behaviour.write_text(reference(width))
    name = f"prove_{module}"
    log = folder / f"{name}.log"
    try:
        text = run(name, [
            "# Cells with their logic, the netlist and the behavioural reference.",
            f"read_liberty {_word(liberty)}",
            f"read_verilog {_word(netlist)}",
            f"read_verilog {_word(behaviour)}",
            "hierarchy -check",
            "check -assert",
            "",
            "# Miter of the two, proved for every input.",
            "flatten",
            f"miter -equiv -flatten -make_assert {REFERENCE} {module} miter",
            "hierarchy -top miter",
            "sat -verify -prove-asserts -show-ports miter",
        ], folder)
    except YosysError as error:
        if log.is_file() and FAILED in log.read_text():
            raise YosysError(f"{netlist} differs from a + b at width {width}: SAT found a "
                             f"counterexample, log {log}")
        raise
    if PROVED not in text:
        raise YosysError(f"{netlist}: the SAT proof at width {width} did not finish with success, "
                         f"log {log}")
    return log


# BINDING
def bind(netlist, libraries, folder):
    """Bind the netlist to the per-cell libraries given (a corner's) and return its cell counts by
    type and its area. A cell of the netlist that no library holds fails by its name."""
    libraries = [Path(path) for path in libraries]
    if not libraries:
        raise YosysError(f"{netlist}: no library to bind it to")
    for path in libraries:
        if not path.is_file():
            raise YosysError(f"{path}: no such library")
    module = module_of(netlist)
    held = set()
    for path in libraries:
        held.update(cells_of(path))
    missing = sorted(set(INSTANCE.findall(Path(netlist).read_text())) - held)
    folders = ", ".join(sorted({str(path.parent) for path in libraries}))
    if missing:
        raise YosysError(f"{netlist}: no library in {folders} holds cell {', '.join(missing)}")
    name = f"bind_{module}"
    options = " ".join(f"-liberty {_word(path)}" for path in libraries)
    try:
        run(name, [
            "# The corner's per-cell libraries as black boxes, then the netlist.",
            *[f"read_liberty -lib {_word(path)}" for path in libraries],
            f"read_verilog {_word(netlist)}",
            f"hierarchy -check -top {module}",
            "check -assert",
            "",
            "# Cell counts and area.",
            f"stat {options}",
            f"tee -q -o {name}.json stat -json {options}",
        ], folder)
    except YosysError as error:
        log = Path(folder) / f"{name}.log"
        missing = MISSING.search(log.read_text() if log.is_file() else "")
        if missing:
            raise YosysError(f"{netlist}: no library in {folders} holds cell {missing.group(1)} "
                             f"(instance {missing.group(3)}): {error}")
        raise
    return _statistics(Path(folder) / f"{name}.json", module)


# MAPPING
def map_small(liberty, folder, design=SMALL_ADDER):
    """Map the small behavioural adder with ABC onto the library and return its cell counts by
    type and its area. A cell of the result that is not one of the library's fails."""
    cells = cells_of(liberty)
    if not cells:
        raise YosysError(f"{liberty}: holds no cell")
    module = module_of(design)
    library = _word(liberty)
    name = f"map_{module}"
    log = Path(folder) / f"{name}.log"
    script = [
        "# The behavioural design, generic synthesis, then ABC onto the library.",
        f"read_liberty -lib {library}",
        f"read_verilog {_word(design)}",
        f"synth -top {module} -flatten",
        f"abc -liberty {library}",
        "opt_clean",
        f"hierarchy -check -top {module}",
        "check -assert",
        "",
        "# Cell counts and the mapped netlist.",
        f"stat -liberty {library}",
        f"tee -q -o {name}.json stat -json -liberty {library}",
        f"write_verilog -noattr {module}_mapped.v",
    ]
    try:
        run(name, script, folder)
    except YosysError as error:
        text = log.read_text() if log.is_file() else ""
        refused = re.search(r"^Library with only .* cannot be used\.$", text, re.M)
        if refused:
            raise YosysError(f"ABC refuses {liberty}: '{refused.group(0)}': {error}")
        raise
    found = _statistics(Path(folder) / f"{name}.json", module)
    foreign = sorted(set(found["cells"]) - set(cells))
    if foreign:
        raise YosysError(f"{design} mapped onto {liberty} uses {', '.join(foreign)}, not cells of that "
                         f"library, log {log}")
    if not found["cells"]:
        raise YosysError(f"{design} mapped onto {liberty} holds no cell, log {log}")
    return found
