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
from .liberty import writer
from .liberty.interp import TableError, bilinear, linear
from .liberty.writer import LibertyError, path_of
from .spice.run import RunError, Stopped, progress, run_all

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
# Every group and attribute is read through these, so that a garbled library fails the cell's row
# with the place named, never with a Python error that stops the whole gate.
def _name(group, where):
    if len(group.args) != 1:
        raise GateError(f"{where}: a {group.group_name} group with {len(group.args)} names, one expected")
    return str(group.args[0]).strip('"')


def _numbers(value, where):
    try:
        return [float(x) for x in str(value).strip('"').split(",")]
    except ValueError:
        raise GateError(f"{where}: '{value}' is not a list of numbers")


def _axis(group, key, where):
    """One index attribute, which Liberty writes as one quoted list: index_1 ("0.1, 0.5")."""
    value = group.get(key)
    if value is None:
        return None
    if not isinstance(value, list) or len(value) != 1:
        raise GateError(f"{where}: {key} is not one quoted list of numbers")
    return _numbers(value[0], f"{where} {key}")


def _table(group, name, templates, where):
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise GateError(f"{where}: {len(tables)} {name} tables, one expected")
    table = tables[0]
    template = templates.get(str(table.args[0]).strip('"')) if len(table.args) == 1 else None
    axes = []
    for key in ("index_1", "index_2"):
        axis = _axis(table, key, f"{where} {name}")
        if axis is not None:
            axes.append(axis)
        elif template is not None and key in template:
            axes.append(template[key])
    if not axes:
        raise GateError(f"{where}: {name} has no index")
    rows = table.get("values")
    if rows is None:
        raise GateError(f"{where}: {name} has no values")
    if not isinstance(rows, list):
        raise GateError(f"{where}: {name} values are not a list of quoted rows")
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
        where = f"{path} power_lut_template"
        name = _name(template, where)
        axes = {key: _axis(template, key, f"{where} {name}") for key in ("index_1", "index_2")}
        templates[name] = {key: axis for key, axis in axes.items() if axis is not None}
    cells = [cell for cell in library.get_groups("cell") if cell.args and
             str(cell.args[0]).strip('"') == cell_name]
    if len(cells) != 1:
        raise GateError(f"{path}: no cell {cell_name}" if not cells else
                        f"{path}: {len(cells)} cells {cell_name}, one expected")
    found = {"arcs": {}, "pins": {}}
    for pin in cells[0].get_groups("pin"):
        name = _name(pin, f"{path} {cell_name}")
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


def origin(path, view, shape):
    """Refuse a library whose ngspice runs were of another view or another driver shape than
    the ones asked for, as its comment names them."""
    try:
        writer.provenance(path)
    except (LibertyError, OSError) as error:
        raise GateError(f"the view and driver shape of the library cannot be read: {error}")
    try:
        writer.check_provenance(path, view, shape.source)
    except LibertyError as error:
        raise GateError(f"{error}: run 'egcarry char --view {view} --waveform {shape.configuration}' first")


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
    origin(library, setup.view, setup.shape)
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


def check(kit, view, cells, corners, runner, shapes, build="build"):
    """Judge every cell at every corner, each driven by its corner's shape in shapes: the report
    lines, whether some table missed the gate, and whether some table or cell could not be judged."""
    refused = [k.name for k in corners if k.name not in shapes]
    if refused:
        raise GateError(f"no driver shape given for corner {', '.join(refused)}")

    # Every netlist is read before the first run.
    units = [(c, k, char.setup_for(kit, k, view, c, runner, shapes[k.name], build)) for k in corners for c in cells]

    def one(unit):
        c, k, setup = unit
        library = path_of(build, k.name, c.name, c.family)
        try:
            items = judge_cell(setup, library)
            error = None
        except Stopped:
            raise
        except (GateError, RunError) as failure:
            items, error = [], str(failure)
        with runner.writing:
            runner.check()
            write_whole(record_path(k.name, c.name, build),
                        json.dumps({"cell": c.name, "corner": k.name, "view": view,
                                    "library": str(library), "error": error, "items": items}, indent=1))
        progress(f"switching: {c.name} at {k.name}: " + (error or f"{len(items)} points"))
        # Mark a corner outside the kit's shipped temperatures in every report row.
        label = k.name + (" (extrapolated)" if k.extrapolated else "")
        return c.name, label, items, error

    return report(run_all(runner, one, units))


def row_label(item):
    """Pin, state and point of one item; an input toggle's marked (pin)."""
    return f"{item['pin']}" + (f" when {item['when']}" if item["when"] else "") + \
        f" at {'/'.join(f'{x:g}' for x in item['point'])}" + (" (pin)" if item["kind"] == "pin" else "")


def report(results):
    """Lines for each cell and corner, worst item first, whether some item missed the bound and
    whether some cell could not be judged."""
    lines = [f"{'cell':<16} {'corner':<27} {'points':>6} {'worst':<34} {'table fJ':>9} "
             f"{'direct fJ':>9} {'error':>8} verdict"]
    missed = unjudged = False
    for cell_name, corner, items, error in results:
        if error or not items:
            unjudged = True
            lines.append(f"{cell_name:<16} {corner:<27} {'-':>6} cannot judge: {error or 'no point judged'}")
            continue
        top = worst(items)
        misses = [item for item in items if not item["passed"]]
        missed = missed or bool(misses)
        share = 100 * top["error"] / abs(top["direct"]) if top["direct"] else float("inf")
        lines.append(f"{cell_name:<16} {corner:<27} {len(items):>6} {row_label(top):<34} "
                     f"{1e3 * top['table']:>9.3f} {1e3 * top['direct']:>9.3f} {share:>+7.2f}% "
                     + ("pass" if not misses else f"MISS ({len(misses)} of {len(items)})"))
    return lines, missed, unjudged
