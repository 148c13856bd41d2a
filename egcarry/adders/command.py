from pathlib import Path

from ..liberty import corner_library
from . import netlist, recount, reference, simulate, sta, verilog, wires, yosys
from .graph import DESIGNS, check_width


# The recount figures printed; structure.csv holds them all.
SHOWN = ("stages", "gm total", "pm total", "carry-merge gates", "largest fanout", "longest wire span (bits)",
         "carry-merge wire span (bits)", "cells total")


class AdderError(ValueError):
    pass


def run(width, corners, build="build", kit=None, runner=None, view="extracted"):
    """Both designs at the width: written, simulated, proved, bound at every corner, recounted;
    the small design mapped at every corner. With the kit, the wires, OpenSTA's slowest path at
    every corner and, with a runner too, its path deck, the 10 % gate and the LE estimate. The
    report lines, or an error at the first failure, and after the gate's last deck at a miss."""
    check_width(width)
    build = Path(build)
    folder = build / "adders" / str(width)
    lines = []

    # LIBRARIES OF EVERY CORNER
    # Every corner is read before any run, so that a corner with a cell left out stops the command
    # by that cell's name (design review, finding 10).
    try:
        sta.check_libraries(build, corners)
    except sta.StaError as error:
        raise AdderError(str(error))
    for corner in corners:
        if not corner_library.path_of(build, corner).is_file():
            raise AdderError(f"corner {corner} has no {corner_library.path_of(build, corner)}: run "
                             "'egcarry liberty' at that corner")

    # NETLISTS
    written = netlist.generate(width, folder, made_by=f"egcarry adders --width {width}")
    functions = corner_library.path_of(build, corners[0])
    parsed_designs = {}
    for design in DESIGNS:
        path = written[design]
        parsed = verilog.parse(path.read_text(), str(path))
        parsed_designs[design] = parsed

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
    if kit is None:
        return lines

    # WIRES
    technology = wires.technology(kit)
    spefs = {}
    for design in DESIGNS:
        model = wires.model(parsed_designs[design], technology, width)
        spefs[design] = wires.write_spef(parsed_designs[design], model, folder / f"{design}.spef", design,
                                        made_by=f"egcarry adders --width {width}")
        total = sum(wire.capacitance for wire in model.values())
        lines.append(f"{design} {width} bits: {len(model)} nets with a wire, {total:.1f} fF of wire, "
                     f"wrote {spefs[design]}")

    # OPENSTA AT EVERY CORNER
    timed = {design: {} for design in DESIGNS}
    for design in DESIGNS:
        for corner in corners:
            found = sta.time(design, width, corner, build, spefs[design], view=view)
            timed[design][corner] = found
            lines.append(f"{design} {width} bits at {corner}: OpenSTA {found['arrival']:.4f} ns from "
                         f"{found['startpoint']} {found['start_edge']} to {found['endpoint']} "
                         f"{found['end_edge']}, {len(found['stages'])} stages")
        worst = sta.worst_corner(timed[design], corners, build)
        lines.append(f"{design} {width} bits: worst corner {worst}, {timed[design][worst]['arrival']:.4f} ns")
    lines.append(f"wrote {sta.write_timing_csv(folder, [timed[d][c] for d in DESIGNS for c in corners])}")
    if runner is None:
        return lines

    # PATH DECKS, THE GATE AND THE LE ESTIMATE
    # Every deck runs and both files are written before a miss fails the command.
    results, estimates, misses = [], [], []
    for design in DESIGNS:
        for corner in corners:
            try:
                result = reference.reference(build, width, design, corner, runner, view)
            except reference.GateMiss as miss:
                result = miss.result
                misses.append(str(miss))
            results.append(result)
            estimates.append(reference.estimate(build, result))
            whole, found = result.whole, estimates[-1]
            le = ("no LE estimate, " + found.missing[0].lacks if found.delay is None else
                  f"LE {1e3 * found.delay:.1f} ps, {100 * found.error:+.1f} %")
            lines.append(f"{design} {width} bits at {corner}: path deck {1e3 * whole.deck_delay:.1f} ps, STA "
                         f"{100 * whole.delay_error:+.1f} %, {le}")
    made_by = f"egcarry adders --width {width}"
    lines.append(f"wrote {reference.write_reference(build, width, results, made_by)}")
    lines.append(f"wrote {reference.write_estimate(build, width, estimates, made_by)}")
    if misses:
        raise AdderError("; ".join(misses))
    return lines
