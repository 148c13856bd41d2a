import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from liberty.parser import parse_liberty

from . import char
from .cells import arcs, quiet_states, when_of
from .char import leakage
from .char.pin_energy import PinEnergy
from .char.timing import ArcRun, midpoint
from .files import write_whole
from .liberty.interp import TableError, bilinear, linear
from .liberty.writer import path_of
from .spice.run import RunError, Stopped, progress

# THE SWITCHING-ENERGY BOUND
# Rise plus fall internal energy, table against a direct run, within 5 % or 1 fJ, whichever is
# larger (architecture sections 9 and 11). An accuracy gate: a miss fails the command and CI.
RELATIVE = 0.05
ABSOLUTE = 0.001          # pJ


class GateError(ValueError):
    """The gate cannot judge: a library, a group or a table is missing or garbled."""


def bound(direct):
    return max(RELATIVE * abs(direct), ABSOLUTE)


def judge(direct, table):
    """Whether the table's value meets the bound around the direct run's, and the error (pJ)."""
    error = table - direct
    return abs(error) <= bound(direct), error


def worst(items):
    """The item whose error takes the largest share of its bound; the first of equals."""
    if not items:
        raise GateError("no item to judge")
    return max(items, key=lambda item: abs(item["error"]) / bound(item["direct"]))


# UNSEEN POINTS
# Three points an axis, fixed by count: the centre of the last interval, and a third of the way
# into the first and into the middle interval. A table holds none of them. char's refinement ran
# the centre of each interval as a check, so the two thirds points are ones that no char run saw.
THIRD = 1 / 3


def placed(axis):
    intervals = len(axis) - 1
    if intervals < 1:
        raise GateError(f"an axis of {len(axis)} points has no interval")
    first, middle, last = 0, intervals // 2, intervals - 1
    points = {round(axis[i] + THIRD * (axis[i + 1] - axis[i]), 6) for i in (first, middle)}
    points.add(midpoint(axis[last], axis[last + 1]))
    return sorted(points)


def unseen(index_1, index_2=None):
    """Points on the diagonal of the placed values: first with first, last with last."""
    slews = placed(index_1)
    if index_2 is None:
        return slews
    loads = placed(index_2)
    if len(slews) != len(loads):
        raise GateError(f"axes of {len(index_1)} and {len(index_2)} points give "
                        f"{len(slews)} and {len(loads)} placed values")
    return list(zip(slews, loads))


# READING THE LIBRARY
def _numbers(value, where):
    try:
        return [float(x) for x in str(value).strip('"').split(",")]
    except ValueError:
        raise GateError(f"{where}: '{value}' is not a list of numbers")


def _table(group, name, templates, where):
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise GateError(f"{where}: {len(tables)} {name} tables, one expected")
    table = tables[0]
    template = templates.get(str(table.args[0]).strip('"')) if table.args else None
    axes = []
    for key in ("index_1", "index_2"):
        if table.get(key) is not None:
            axes.append(_numbers(table[key][0], f"{where} {name} {key}"))
        elif template is not None and key in template:
            axes.append(template[key])
    if not axes:
        raise GateError(f"{where}: {name} has no index")
    rows = table.get("values")
    if rows is None:
        raise GateError(f"{where}: {name} has no values")
    values = [_numbers(row, f"{where} {name} values") for row in rows]
    if len(axes) == 1:
        if len(values) != 1 or len(values[0]) != len(axes[0]):
            raise GateError(f"{where}: {name} holds {sum(len(v) for v in values)} values for an "
                            f"index of {len(axes[0])}")
        return axes[0], None, values[0]
    if len(values) != len(axes[0]) or any(len(row) != len(axes[1]) for row in values):
        shape = f"{len(values)} rows of " + "/".join(sorted({str(len(row)) for row in values}))
        raise GateError(f"{where}: {name} has {shape} values for a {len(axes[0])}x{len(axes[1])} index")
    return axes[0], axes[1], values


def _pair(group, templates, where):
    """rise_power and fall_power of one internal_power group, on one index."""
    rise = _table(group, "rise_power", templates, where)
    fall = _table(group, "fall_power", templates, where)
    if rise[0] != fall[0] or rise[1] != fall[1]:
        raise GateError(f"{where}: rise_power and fall_power lie on different indexes")
    return {"index_1": rise[0], "index_2": rise[1], "rise_power": rise[2], "fall_power": fall[2]}


def read(path, cell_name):
    """Every internal_power group of one cell in a written library: output arcs by (pin, when)
    and input toggles that hold the output by (pin, when)."""
    path = Path(path)
    if not path.is_file():
        raise GateError(f"{path} missing: run 'egcarry char' for {cell_name}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise GateError(f"{path}: not a Liberty file that parses ({error})")
    templates = {}
    for template in library.get_groups("power_lut_template"):
        axes = {key: _numbers(template[key][0], f"{path} template {template.args[0]}")
                for key in ("index_1", "index_2") if template.get(key) is not None}
        templates[str(template.args[0]).strip('"')] = axes
    try:
        cell = library.get_group("cell", cell_name)
    except Exception:
        cell = None
    if cell is None:
        raise GateError(f"{path}: no cell {cell_name}")
    found = {"arcs": {}, "pins": {}}
    for pin in cell.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for group in pin.get_groups("internal_power"):
            related = group.get("related_pin")
            when = str(group["when"]).strip('"') if group.get("when") is not None else ""
            if related is not None:
                key = (str(related).strip('"'), when)
                where = f"{path} {cell_name} internal_power of {key[0]}->{name}" + (f" when {when}" if when else "")
                kind = "arcs"
            else:
                key = (name, when)
                where = f"{path} {cell_name} pin {name} internal_power when {when}"
                kind = "pins"
            if key in found[kind]:
                raise GateError(f"{where}: written twice")
            table = _pair(group, templates, where)
            if (table["index_2"] is None) != (kind == "pins"):
                raise GateError(f"{where}: a table of the wrong number of axes")
            found[kind][key] = table
    return found


def expected(cell_name, found, where):
    """Check that the library holds a group for each arc and each quiet state and no other."""
    arc_keys = {(arc.pin, arc.when): arc for arc in arcs(cell_name)}
    pin_keys = {(pin, when_of(state)): state for pin, state in quiet_states(cell_name)}
    for kind, keys, label in (("arcs", arc_keys, "arc"), ("pins", pin_keys, "input toggle")):
        missing = sorted(set(keys) - set(found[kind]))
        extra = sorted(set(found[kind]) - set(keys))
        if missing:
            raise GateError(f"{where}: no internal_power for the {label} " +
                            ", ".join(f"{p} when {w}" if w else p for p, w in missing))
        if extra:
            raise GateError(f"{where}: internal_power for no {label} of the cell: " +
                            ", ".join(f"{p} when {w}" if w else p for p, w in extra))
    return arc_keys, pin_keys


def table_energy(table, slew, load=None):
    """Rise plus fall internal energy (pJ) that OpenSTA reads from the tables at one point."""
    try:
        if table["index_2"] is None:
            return sum(linear(table["index_1"], table[name], slew) for name in ("rise_power", "fall_power"))
        return sum(bilinear(table["index_1"], table["index_2"], table[name], slew, load)
                   for name in ("rise_power", "fall_power"))
    except TableError as error:
        raise GateError(str(error))


# DIRECT RUNS
def _item(kind, key, point, table, direct, decks):
    value = table_energy(table, *point)
    passed, error = judge(direct, value)
    return {"kind": kind, "pin": key[0], "when": key[1], "point": list(point), "table": value,
            "direct": direct, "error": error, "bound": bound(direct), "passed": passed, "decks": decks}


def judge_cell(setup, library):
    """Every internal_power group of one cell at one corner against direct runs."""
    cell_name = setup.cell.name
    found = read(library, cell_name)
    arc_keys, pin_keys = expected(cell_name, found, library)
    values, _ = leakage.collect(setup, leakage.submit(setup))
    setup.leakage = {state["when"]: state["supply"] for state in values["states"]}

    # The pilot's window follows the slew index's stretch, which the table's last slew gives
    # against the kit's, since the refinement only adds points inside the index.
    kit_slews, _ = setup.kit.template(setup.corner.process, cell_name)
    last = max(table["index_1"][-1] for table in found["arcs"].values())
    setup.stretch = max(1.0, last / kit_slews[-1])

    def one_arc(key):
        table = found["arcs"][key]
        run = ArcRun(setup, arc_keys[key])
        run.pilot(table["index_1"], table["index_2"])
        points = unseen(table["index_1"], table["index_2"])
        run.ensure(points)
        items = [_item("arc", key, point, table,
                       run.points[point]["rise_power"] + run.points[point]["fall_power"],
                       sorted(run.decks)) for point in points]
        return run, items

    with ThreadPoolExecutor(max_workers=len(arc_keys) + len(pin_keys)) as pool:
        arc_jobs = {key: pool.submit(one_arc, key) for key in sorted(arc_keys)}
        runs, items = {}, []
        for key, job in arc_jobs.items():
            run, found_items = job.result()
            runs.setdefault(key[0], run)
            items.extend(found_items)

        def one_pin(key):
            table = found["pins"][key]
            energy = PinEnergy(setup, key[0], pin_keys[key], runs[key[0]])
            slews = unseen(table["index_1"])
            measured = energy.measure(slews)
            return [_item("pin", key, (slew,), table,
                          measured[slew]["rise_power"] + measured[slew]["fall_power"],
                          sorted(energy.decks)) for slew in slews]

        for job in [pool.submit(one_pin, key) for key in sorted(pin_keys)]:
            items.extend(job.result())
    return items


def record_path(corner, cell, build="build"):
    return Path(build) / "switching" / corner / f"{cell}.json"


def check(kit, view, cells, corners, runner, shape, build="build"):
    """Judge every cell at every corner; return the report lines and whether all passed."""
    units = [(c, k) for k in corners for c in cells]

    def one(unit):
        c, k = unit
        setup = char.setup_for(kit, k, view, c, runner, shape, build)
        library = path_of(build, k.name, c.name, c.family)
        try:
            items = judge_cell(setup, library)
            error = None
        except Stopped:
            raise
        except (GateError, RunError) as failure:
            items, error = [], str(failure)
        write_whole(record_path(k.name, c.name, build),
                    json.dumps({"cell": c.name, "corner": k.name, "view": view,
                                "library": str(library), "error": error, "items": items}, indent=1))
        progress(f"switching: {c.name} at {k.name}: " + (error or f"{len(items)} points"))
        # Mark a corner outside the kit's shipped temperatures in every report row.
        label = k.name + (" (extrapolated)" if k.extrapolated else "")
        return c.name, label, items, error

    with ThreadPoolExecutor(max_workers=len(units)) as pool:
        results = list(pool.map(one, units))
    return report(results)


def report(results):
    """Lines for each cell and corner, worst item first, and whether every item passed."""
    lines = [f"{'cell':<16} {'corner':<27} {'points':>6} {'worst':<34} {'table fJ':>9} "
             f"{'direct fJ':>9} {'error':>8} verdict"]
    passed = True
    for cell_name, corner, items, error in results:
        if error:
            passed = False
            lines.append(f"{cell_name:<16} {corner:<27} {'-':>6} cannot judge: {error}")
            continue
        top = worst(items)
        misses = [item for item in items if not item["passed"]]
        passed = passed and not misses
        label = f"{top['pin']}" + (f" when {top['when']}" if top["when"] else "") + \
            f" at {'/'.join(f'{x:g}' for x in top['point'])}" + (" (pin)" if top["kind"] == "pin" else "")
        share = 100 * top["error"] / abs(top["direct"]) if top["direct"] else float("inf")
        lines.append(f"{cell_name:<16} {corner:<27} {len(items):>6} {label:<34} "
                     f"{1e3 * top['table']:>9.3f} {1e3 * top['direct']:>9.3f} {share:>+7.2f}% "
                     + ("pass" if not misses else f"MISS ({len(misses)} of {len(items)})"))
    return lines, passed
