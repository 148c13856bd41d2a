from pathlib import Path

from ..cells import CELLS
from ..liberty import corner_library
from . import netlist, recount, simulate, verilog, yosys
from .graph import DESIGNS, check_width


# The recount figures printed; structure.csv holds them all.
SHOWN = ("stages", "gm total", "pm total", "carry-merge gates", "largest fanout", "longest wire span (bits)",
         "carry-merge wire span (bits)", "cells total")


class AdderError(ValueError):
    pass


def run(width, corners, build="build"):
    """Both designs at the width: written, simulated, proved, bound at every corner, recounted;
    the small design mapped at every corner. The report lines, or an error at the first failure."""
    check_width(width)
    build = Path(build)
    folder = build / "adders" / str(width)
    lines = []

    # LIBRARIES OF EVERY CORNER
    # Every corner is read before any run, so that a corner with a cell left out stops the command
    # by that cell's name (design review, finding 10).
    for corner in corners:
        found = {path.stem for path in corner_library.per_cell(build, corner)}
        missing = [name for name in CELLS if name not in found]
        if missing:
            raise AdderError(f"corner {corner} has no written library of {', '.join(missing)}: "
                             "the adders are not timed or bound there")
        if not corner_library.path_of(build, corner).is_file():
            raise AdderError(f"corner {corner} has no {corner_library.path_of(build, corner)}: run "
                             "'egcarry liberty' at that corner")

    # NETLISTS
    written = netlist.generate(width, folder, made_by=f"egcarry adders --width {width}")
    functions = corner_library.path_of(build, corners[0])
    for design in DESIGNS:
        path = written[design]
        parsed = verilog.parse(path.read_text(), str(path))

        # RANDOM VECTORS
        check = simulate.random_check(parsed, width)
        if not check.passed:
            raise AdderError(f"{path}: {check.mismatches} of {check.vectors} random vectors differ from "
                             f"a + b, first {check.first}")
        lines.append(f"{design} {width} bits: {check.vectors} random vectors agree with a + b "
                     f"(seed {simulate.SEED})")

        # SAT PROOF
        log = yosys.prove(path, width, functions, folder / "yosys" / "prove")
        lines.append(f"{design} {width} bits: proved equal to a + b by Yosys SAT on the functions of "
                     f"{functions} (log {log})")

        # BINDING AT EVERY CORNER
        for corner in corners:
            found = yosys.bind(path, corner_library.per_cell(build, corner), folder / "yosys" / corner)
            cells = ", ".join(f"{name} {count}" for name, count in sorted(found["cells"].items()))
            lines.append(f"{design} {width} bits at {corner}: bound, area {found['area']:.1f} um2, {cells}")

    # SMALL DESIGN ON EVERY CORNER LIBRARY
    for corner in corners:
        found = yosys.map_small(corner_library.path_of(build, corner), build / "adders" / "yosys" / corner)
        cells = ", ".join(f"{name} {count}" for name, count in sorted(found["cells"].items()))
        lines.append(f"small 8-bit adder mapped by abc onto {corner_library.path_of(build, corner)}: {cells}")

    # STRUCTURE
    rows = recount.table(width, build)
    for row in (r for r in rows if r["figure"] in SHOWN):
        lines.append(f"{row['design']} {row['width']} bits: {row['figure']} {row['value']}"
                     + (f" ({row['detail']})" if row.get("detail") else ""))
    lines.append(f"wrote {folder / 'structure.csv'}")
    return lines
