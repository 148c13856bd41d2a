import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from ..cells import arcs, quiet_states
from ..corners import SHIPPED_OF, corner as corner_named
from ..files import write_whole
from ..spice.run import RunError, Stopped, progress
from . import capacitance, leakage
from .pin_energy import PinEnergy
from .setup import Setup, subckt_ports
from .timing import ArcFailure, ArcRun


def setup_for(kit, corner, view, cell, runner, shape, build="build"):
    netlist = kit.netlist(view, cell.name, build)
    return Setup(kit=kit, corner=corner, view=view, cell=cell, netlist=netlist,
                 ports=subckt_ports(netlist, cell.name), header=kit.core_header(corner.process),
                 runner=runner, shape=shape, driver=kit.netlist(view, capacitance.DRIVER, build))


class RecordError(ValueError):
    pass


def _arc(setup, arc, slews, loads, quiet):
    """One arc, and the toggles of its pin that hold the output (quiet, states), on the arc's
    final slew index."""
    run = ArcRun(setup, arc)
    where = f"{setup.cell.name} at {setup.corner.name}: {arc.key}"
    energies = [PinEnergy(setup, arc.pin, state, run) for state in quiet]
    try:
        grid = run.characterise(slews, loads)
        final_slews, final_loads, passes = grid
        summaries = [energy.summary(final_slews) for energy in energies]
    except Stopped:
        raise
    except (ArcFailure, RunError) as error:
        progress(f"{where}: failed, {run.transients} transients")
        return None, str(error), run, energies, []
    progress(f"{where}: {len(final_slews)}x{len(final_loads)} points, {passes} passes, "
             f"{run.transients} transients" + (f", {len(quiet)} states holding the output" if quiet else ""))
    return run.summary(*grid), None, run, energies, summaries


def _once(setup, kind, measure):
    """measure(record) at the setup's corner, run once a command for all cells there: (result,
    failure, record, the cell whose run it was)."""
    def make():
        record = capacitance.Record()
        try:
            return measure(record), None, record, setup.cell.name
        except Stopped:
            raise
        except RunError as error:
            return None, str(error), record, setup.cell.name

    key = (kind, setup.corner.name, setup.view, setup.shape.source, str(setup.driver))
    return setup.runner.once(key, make)


def _fo4(setup):
    """The FO4 stage at the setup's corner."""
    return _once(setup, "fo4", lambda record: capacitance.fo4(setup, record))


# SLEW INDEX STRETCH (architecture section 5)
# At a corner slower than its process's shipped one, the kit's slew index is stretched by the
# ratio of the FO4 stage's delay there to its delay at the shipped corner, so that the index covers
# the slews that the cells make. Both FO4 runs take the configuration's one driver shape.
def stretch_factor(delay, shipped_delay):
    if not (delay > 0 and shipped_delay > 0):
        raise RunError(f"FO4 delays {delay:g} and {shipped_delay:g} ns: both must be positive")
    return max(1.0, delay / shipped_delay)


def stretch(setup):
    """The factor on the slew index and the figures that made it."""
    if setup.corner.shipped:
        return 1.0, {}
    shipped = replace(setup, corner=corner_named(SHIPPED_OF[setup.corner.process], setup.kit))
    figures = {}
    for name, at in (("corner", setup), ("shipped", shipped)):
        found, failure, _, _ = _fo4(at)
        if failure:
            raise RunError(f"the slew stretch needs the FO4 stage at {at.corner.name}: {failure}")
        figures[name] = {"corner": at.corner.name, "fo4_delay": found.delay}
    factor = stretch_factor(figures["corner"]["fo4_delay"], figures["shipped"]["fo4_delay"])
    return factor, figures


def _sweep(setup, fo4_job):
    """The plain-capacitor sweep at the setup's corner, at its FO4 slews."""
    found, failure, _, _ = fo4_job.result()
    if failure:
        return None, failure, capacitance.Record(), None
    return _once(setup, "sweep", lambda record: capacitance.sweep(setup, found.slews, record))


def _pin(setup, arc, fo4_job, sweep_job):
    found, failure, _, _ = fo4_job.result()
    if failure:
        return None, failure, capacitance.Record()
    found_sweep, failure, _, _ = sweep_job.result()
    if failure:
        return None, failure, capacitance.Record()
    where = f"{setup.cell.name} at {setup.corner.name}: pin {arc.pin}"
    record = capacitance.Record()
    try:
        values = capacitance.measure(setup, arc, found.slews, found_sweep, record)
    except Stopped:
        raise
    except RunError as error:
        progress(f"{where}: capacitance failed, {record.transients} transients")
        return None, str(error), record
    progress(f"{where}: capacitance measured, {record.transients} transients")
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
        "arcs": [], "pin_energy": [], "capacitance": {}, "leakage": None, "failures": [],
        "decks": {}, "transients": 0,
    }

    # SLEW INDEX
    try:
        factor, figures = stretch(setup)
    except RunError as error:
        result["failures"].append(str(error))
        result["status"] = "failed"
        return result
    result["stretch"] = {"factor": factor, **figures}
    setup.stretch = factor
    slews = [round(slew * factor, 6) for slew in slews]

    # SIMULATE
    # Switching energy leaves out the supply's leakage over each window, so the first energy of
    # every arc waits for the leakage run.
    leakage_job = leakage.submit(setup)
    first_arc = {}
    for arc in cell_arcs:
        first_arc.setdefault(arc.pin, arc)
    quiet = {}
    for pin, state in quiet_states(cell):
        quiet.setdefault(pin, []).append(state)
    with ThreadPoolExecutor(max_workers=len(cell_arcs) + len(first_arc) + 2) as pool:
        setup.leakage_pending = pool.submit(leakage.collect, setup, leakage_job)
        fo4_job = pool.submit(_fo4, setup)
        sweep_job = pool.submit(_sweep, setup, fo4_job)
        pin_jobs = {pin: pool.submit(_pin, setup, arc, fo4_job, sweep_job)
                    for pin, arc in sorted(first_arc.items())}
        arc_jobs = [pool.submit(_arc, setup, arc, slews, loads,
                                quiet.get(arc.pin, []) if first_arc[arc.pin] is arc else [])
                    for arc in cell_arcs]
        arc_results = [job.result() for job in arc_jobs]
        pin_results = {pin: job.result() for pin, job in pin_jobs.items()}
        _, fo4_failure, fo4_record, fo4_owner = fo4_job.result()
        found_sweep, sweep_failure, sweep_record, sweep_owner = sweep_job.result()

    # COLLECT
    for summary, failure, run, energies, pin_summaries in arc_results:
        result["decks"].update(run.decks)
        result["transients"] += run.transients
        for energy in energies:
            result["decks"].update(energy.decks)
            result["transients"] += energy.transients
        if failure:
            result["failures"].append(failure)
        else:
            result["arcs"].append(summary)
            result["pin_energy"].extend(pin_summaries)
    result["decks"].update(fo4_record.decks)
    if fo4_owner == cell.name:
        result["transients"] += fo4_record.transients
    if fo4_failure:
        result["failures"].append(fo4_failure)
    result["decks"].update(sweep_record.decks)
    if sweep_owner == cell.name:
        result["transients"] += sweep_record.transients
    if sweep_failure and not fo4_failure:
        result["failures"].append(sweep_failure)
    if found_sweep is not None:
        result["capacitance_sweep"] = found_sweep.as_record()

    # PIN CAPACITANCE
    # The two-stage candidate reads the tables of the arc that the pin runs used.
    summaries = {(summary["pin"], summary["when"]): summary for summary, *_ in arc_results if summary}
    for pin, (values, failure, record) in pin_results.items():
        result["decks"].update(record.decks)
        result["transients"] += record.transients
        if failure:
            if not (fo4_failure or sweep_failure):
                result["failures"].append(failure)
            continue
        try:
            capacitance.complete(values, summaries.get((pin, values["when"])), found_sweep)
        except RunError as error:
            result["failures"].append(f"{cell.name} at {corner.name}: pin {pin}: {error}")
            continue
        progress(f"{cell.name} at {corner.name}: pin {pin}: rise_capacitance "
                 f"{1e3 * values['rise_capacitance']:.3f} fF, fall_capacitance "
                 f"{1e3 * values['fall_capacitance']:.3f} fF by {values['definition']}")
        result["capacitance"][pin] = values
    try:
        values, decks = setup.leakage_pending.result()
        result["leakage"] = values
        result["decks"].update(decks)
    except RunError as error:
        result["failures"].insert(0, str(error))
    # A failed leakage run fails every arc that waited for it with the same message.
    result["failures"] = list(dict.fromkeys(result["failures"]))
    result["status"] = "failed" if result["failures"] else "passed"
    return result


# RECORDS
# A passed run's record is CELL.json. A failed run's goes beside it as CELL.failed.json, so that
# the last good record and its library stay until a new run passes and replaces them.
def record_path(corner, cell, build="build"):
    return Path(build) / "char" / corner / f"{cell}.json"


def failed_path(corner, cell, build="build"):
    return Path(build) / "char" / corner / f"{cell}.failed.json"


def save(result, build="build"):
    """The record, written whole where its status puts it: its path."""
    where = record_path if result["status"] == "passed" else failed_path
    return write_whole(where(result["corner"], result["cell"], build), json.dumps(result, indent=1))


def load(corner, cell, build="build"):
    """The last good record, or the failed one where no run has passed."""
    path = record_path(corner, cell, build)
    if not path.is_file() and failed_path(corner, cell, build).is_file():
        path = failed_path(corner, cell, build)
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
    where = result["corner"] + (" (models extrapolated)" if result["extrapolated"] else "")
    progress(f"{result['cell']} at {where}: {state}, {result['transients']} transients")
    for failure in result["failures"]:
        progress(f"  {failure}")
