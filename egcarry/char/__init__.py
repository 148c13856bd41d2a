import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..cells import arcs
from ..files import write_whole
from ..spice.run import RunError, Stopped, progress
from . import capacitance, leakage
from .setup import Setup, subckt_ports
from .timing import ArcFailure, ArcRun


def setup_for(kit, corner, view, cell, runner, shape, build="build"):
    netlist = kit.netlist(view, cell.name, build)
    return Setup(kit=kit, corner=corner, view=view, cell=cell, netlist=netlist,
                 ports=subckt_ports(netlist, cell.name), header=kit.core_header(corner.process),
                 runner=runner, shape=shape, driver=kit.netlist(view, capacitance.DRIVER, build))


class RecordError(ValueError):
    pass


def _arc(setup, arc, slews, loads):
    run = ArcRun(setup, arc)
    where = f"{setup.cell.name} at {setup.corner.name}: {arc.key}"
    try:
        grid = run.characterise(slews, loads)
    except Stopped:
        raise
    except (ArcFailure, RunError) as error:
        progress(f"{where}: failed, {run.transients} transients")
        return None, str(error), run
    final_slews, final_loads, passes = grid
    progress(f"{where}: {len(final_slews)}x{len(final_loads)} points, {passes} passes, "
             f"{run.transients} transients")
    return run.summary(*grid), None, run


def _fo4(setup):
    record = capacitance.Record()
    try:
        return capacitance.fo4(setup, record), None, record
    except Stopped:
        raise
    except RunError as error:
        return None, str(error), record


def _pin(setup, arc, fo4_job):
    slews, failure, _ = fo4_job.result()
    if failure:
        return None, failure, capacitance.Record()
    where = f"{setup.cell.name} at {setup.corner.name}: pin {arc.pin}"
    record = capacitance.Record()
    try:
        values = capacitance.measure(setup, arc, slews, record)
    except Stopped:
        raise
    except RunError as error:
        progress(f"{where}: capacitance failed, {record.transients} transients")
        return None, str(error), record
    progress(f"{where}: rise_capacitance {1e3 * values['rise_capacitance']:.3f} fF, "
             f"fall_capacitance {1e3 * values['fall_capacitance']:.3f} fF, "
             f"{record.transients} transients")
    return values, None, record


def characterise(setup):
    """Every arc, pin capacitance and leakage state of one cell at one corner."""
    cell, corner = setup.cell, setup.corner
    slews, loads = setup.kit.template(corner.process, cell.name)
    cell_arcs = arcs(cell)
    result = {
        "cell": cell.name, "corner": corner.name, "view": setup.view, "family": cell.family,
        "process": corner.process, "vdd": setup.vdd, "temp": corner.temp,
        "extrapolated": corner.extrapolated, "netlist": str(setup.netlist),
        "kit_index": {"index_1": list(slews), "index_2": list(loads)},
        "waveform": {"configuration": setup.shape.configuration, "source": setup.shape.source,
                     "points": [list(point) for point in setup.shape.points]},
        "arcs": [], "capacitance": {}, "leakage": None, "failures": [], "decks": {},
        "transients": 0,
    }

    # SIMULATE
    first_arc = {}
    for arc in cell_arcs:
        first_arc.setdefault(arc.pin, arc)
    leakage_job = leakage.submit(setup)
    with ThreadPoolExecutor(max_workers=len(cell_arcs) + len(first_arc) + 1) as pool:
        fo4_job = pool.submit(_fo4, setup)
        pin_jobs = {pin: pool.submit(_pin, setup, arc, fo4_job) for pin, arc in sorted(first_arc.items())}
        arc_jobs = [pool.submit(_arc, setup, arc, slews, loads) for arc in cell_arcs]
        arc_results = [job.result() for job in arc_jobs]
        pin_results = {pin: job.result() for pin, job in pin_jobs.items()}
        fo4_slews, fo4_failure, fo4_record = fo4_job.result()

    # COLLECT
    for summary, failure, run in arc_results:
        result["decks"].update(run.decks)
        result["transients"] += run.transients
        if failure:
            result["failures"].append(failure)
        else:
            result["arcs"].append(summary)
    result["decks"].update(fo4_record.decks)
    result["transients"] += fo4_record.transients
    if fo4_failure:
        result["failures"].append(fo4_failure)
    for pin, (values, failure, record) in pin_results.items():
        result["decks"].update(record.decks)
        result["transients"] += record.transients
        if failure:
            if not fo4_failure:
                result["failures"].append(failure)
            continue
        result["capacitance"][pin] = values
    try:
        values, decks = leakage.collect(setup, leakage_job)
        result["leakage"] = values
        result["decks"].update(decks)
    except RunError as error:
        result["failures"].append(str(error))
    result["status"] = "failed" if result["failures"] else "passed"
    return result


def record_path(corner, cell, build="build"):
    return Path(build) / "char" / corner / f"{cell}.json"


def save(result, build="build"):
    return write_whole(record_path(result["corner"], result["cell"], build), json.dumps(result, indent=1))


def load(corner, cell, build="build"):
    path = record_path(corner, cell, build)
    if not path.is_file():
        raise FileNotFoundError(f"{path} missing: run 'egcarry char' for {cell} at {corner}")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not a whole char record ({error.msg} at line {error.lineno}): "
                          f"run 'egcarry char' for {cell} at {corner} again")
    if not isinstance(result, dict) or result.get("cell") != cell or result.get("corner") != corner:
        raise RecordError(f"{path} is not the char record of {cell} at {corner}")
    result["record"] = str(path)
    return result


def report(result):
    state = "written" if result["status"] == "passed" else "left out"
    progress(f"{result['cell']} at {result['corner']}: {state}, {result['transients']} transients")
    for failure in result["failures"]:
        progress(f"  {failure}")
