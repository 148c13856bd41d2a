import argparse
import json
import math
import signal
import sys
import time

from . import char
from .cells import CellError, cell
from .char import RecordError
from .corners import SHIPPED, CornerError, corners, grid
from .files import BuildError, BuildLock, check_build
from .kit import VIEWS, Kit, KitError
from . import pending
from .pending import PendingError
from .liberty import writer
from .liberty.writer import LibertyError
from . import waveform
from .waveform import WaveformError
from .spice.run import (MOST_JOBS, WATCHDOG, ClusterRunner, RunError, Runner, Stopped, progress, run_all,
                        usable_cores)
from . import switching
from .switching import GateError
from . import paths
from .paths import PathError
from . import effort
from .effort import EffortError
from .adders import command as adders
from .adders.command import AdderError
from .adders.graph import WidthError
from .adders.recount import RecountError
from .adders.simulate import SimulationError
from .adders.verilog import VerilogError
from .adders.reference import DeckError
from .adders.sta import StaError
from .adders.wires import WireError
from .adders.yosys import YosysError
from .liberty import corner_library

# Exit status of char: 0 every library written, 3 some cell left out (printed, and judged by
# signoff against signoff/pending), 1 an error that stopped the command, 130 stopped by Ctrl-C or
# SIGTERM with nothing written after the stop.
LEFT_OUT = 3
STOPPED = 130


def _cells(text):
    names = [name.strip() for name in text.split(",")]
    if not any(names):
        raise CellError("no cell named: --cells takes a comma-separated list such as sg13g2_inv_1,sg13g2_nand2_2")
    if not all(names):
        raise CellError(f"--cells '{text}' has an empty name")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CellError(f"--cells names {', '.join(twice)} more than once")
    return [cell(name) for name in names]


def jobs(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number")
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value}: the number of ngspice runs at once must be 1 or more")
    if value > MOST_JOBS:
        raise argparse.ArgumentTypeError(f"{value}: at most {MOST_JOBS} ngspice runs at once")
    return value


def seconds(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number of seconds")
    if not 0 < value < math.inf:
        raise argparse.ArgumentTypeError(f"{text}: the watchdog must be a number of seconds above 0")
    return value


def default_jobs():
    return min(usable_cores(), MOST_JOBS)


# OPTION VALUES
# An empty value is refused, never read as the option left out.
def _filled(text, option, what, error):
    """A comma-separated option's text with no name empty."""
    names = [name.strip() for name in text.split(",")]
    if not any(names):
        raise error(f"{option} '{text}' names no {what}")
    if not all(names):
        raise error(f"{option} '{text}' has an empty name")
    return text


def check_options(args):
    """Options that name a file, folder or address, checked before any is touched."""
    if getattr(args, "scheduler", None) is not None and not args.scheduler.strip():
        raise RunError(f"--scheduler '{args.scheduler}' names no address: give the scheduler's, such "
                       "as tcp://10.0.0.5:8786, or leave --scheduler out for the local pool")
    for option, error in (("waveform", WaveformError), ("pending", PendingError)):
        value = getattr(args, option, None)
        if value is not None and not value.strip():
            raise error(f"--{option} '{value}' names no file")
    if args.command != "pending":
        if not args.build.strip():
            raise BuildError(f"--build '{args.build}' names no folder")
        check_build(args.build)


def chosen_corners_of(args, kit):
    """--corners, or the grid of --process, --vdd and --temp; the shipped corners by default."""
    axes = {"--process": ("process", args.process), "--vdd": ("supply factor", args.vdd),
            "--temp": ("temperature", args.temp)}
    for option, (what, value) in axes.items():
        if value is not None:
            _filled(value, option, what, CornerError)
    gridded = any(value is not None for _, value in axes.values())
    if gridded and args.corners is not None:
        raise CornerError("give --corners or the grid's --process, --vdd and --temp, not both")
    if gridded:
        return corners(grid(args.process, args.vdd, args.temp), kit)
    if args.corners is not None:
        return corners(_filled(args.corners, "--corners", "corner", CornerError).split(","), kit)
    return corners(list(SHIPPED), kit)


def runner_of(args, kit):
    """The local pool, or the dask.distributed scheduler that --scheduler names."""
    if args.scheduler is not None:
        return ClusterRunner(kit, args.scheduler.strip(), watchdog=args.watchdog)
    return Runner(kit, jobs=args.jobs, build=args.build, watchdog=args.watchdog)


def _write(result, kit, build):
    header = kit.core_header(result["process"])
    return writer.write(result, header, kit.area(result["cell"]), build)


def command_char(args):
    kit = Kit(args.kit)
    chosen = _cells(args.cells)
    chosen_corners = chosen_corners_of(args, kit)
    shapes = waveform.judging([k.name for k in chosen_corners], args.waveform)
    for c in chosen:
        kit.netlist(args.view, c.name, args.build)
    units = [(c, k) for k in chosen_corners for c in chosen]
    with BuildLock(args.build):
        other_views(args.build, units, args.view)
        code = _char(args, kit, units, shapes)
        write_corner_libraries(args.build, chosen_corners)
        return code


# ONE LIBRARY A CORNER
# Written once at the end of char and liberty, under the build folder's lock, from every per-cell
# file there, so that two cells finishing together cannot drop each other. Yosys's ABC needs at
# least three cell classes in one file.
def write_corner_libraries(build, chosen_corners):
    for k in chosen_corners:
        written = corner_library.refresh(build, k.name)
        print(f"wrote {written}" if written else
              f"no library written at {k.name}, so no {corner_library.path_of(build, k.name)}")


# ONE VIEW A BUILD FOLDER
# A library and its records at a cell and corner hold one view; char refuses to write over another.
def _record_view(path):
    try:
        view = json.loads(path.read_text()).get("view")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, AttributeError) as error:
        raise RecordError(f"{path} is not a whole char record, so its view is unknown ({error}): "
                          "remove it, or give --build another folder")
    if view not in VIEWS:
        raise RecordError(f"{path} names no view of {', '.join(VIEWS)}: remove it, or give --build "
                          "another folder")
    return view


def other_views(build, units, view):
    """Refuse a unit whose record, failed record or library in the build folder holds another view."""
    for c, k in units:
        held = []
        for path in (char.record_path(k.name, c.name, build), char.failed_path(k.name, c.name, build)):
            if path.exists():
                held.append((path, _record_view(path)))
        library = writer.path_of(build, k.name, c.name, c.family)
        if library.exists():
            held.append((library, writer.provenance(library)[0]))
        for path, found in held:
            if found != view:
                raise BuildError(f"{path} holds the {found} view of {c.name} at {k.name}, and char would "
                                 f"write the {view} view over it: give --build another folder to keep both")


# KEEPING THE LAST GOOD LIBRARY
def keep(result, kit, build):
    """Write a unit's files: (paths written, last good paths kept beside a failed run)."""
    cell, corner, family = result["cell"], result["corner"], result["family"]
    failed = char.failed_path(corner, cell, build)
    if result["status"] == "passed":
        written = [_write(result, kit, build), char.save(result, build)]
        failed.unlink(missing_ok=True)
        return written, []
    kept = [path for path in (writer.path_of(build, corner, cell, family), char.record_path(corner, cell, build))
            if path.exists()]
    return [char.save(result, build)], kept


def _char(args, kit, units, shapes):
    runner = runner_of(args, kit)
    started = time.time()
    cells = {c.name for c, _ in units}
    corner_names = {k.name for _, k in units}
    progress(f"char: {len(cells)} cells at {len(corner_names)} corners, {args.view} view, "
             f"-j {runner.jobs}, watchdog {runner.watchdog:g} s")

    def one(unit):
        c, k = unit
        setup = char.setup_for(kit, k, args.view, c, runner, shapes[k.name], args.build)
        result = char.characterise(setup)
        with runner.writing:
            runner.check()
            files = keep(result, kit, args.build)
        char.report(result)
        return result, files

    try:
        results = run_all(runner, one, units)
    finally:
        runner.close()
    transients = sum(r["transients"] for r, _ in results)
    progress(f"char: {transients} transients in {runner.count} ngspice runs, "
             f"{time.time() - started:.1f} s wall with -j {runner.jobs}")

    # CLOSING LINES
    # One a line: the paths written, the last good files kept beside a failed run, the cells left out.
    for _, (written, kept) in results:
        for path in written:
            print(f"wrote {path}")
    for r, (written, kept) in results:
        for path in kept:
            print(f"kept {path} of the last good run of {r['cell']} at {r['corner']}, beside the failed "
                  f"record {written[0]}")
    left_out = [r for r, _ in results if r["status"] != "passed"]
    for r in left_out:
        print(f"left out: {r['cell']} at {r['corner']}: " + "; ".join(r["failures"]))
    return LEFT_OUT if left_out else 0


def command_liberty(args):
    kit = Kit(args.kit)
    chosen = _cells(args.cells)
    chosen_corners = chosen_corners_of(args, kit)
    with BuildLock(args.build):
        # Every record is read and checked before any library is touched.
        results = [char.load(k.name, c.name, args.build) for k in chosen_corners for c in chosen]
        for result in results:
            if result["status"] == "passed":
                writer.check(result)
        for result in results:
            if result["status"] != "passed":
                writer.remove(args.build, result["corner"], result["cell"], result["family"])
                print(f"left out: {result['cell']} at {result['corner']}: " + "; ".join(result["failures"]))
                continue
            print(f"wrote {_write(result, kit, args.build)}")
        write_corner_libraries(args.build, chosen_corners)
    return 0


def command_switching(args):
    kit = Kit(args.kit)
    chosen = _cells(args.cells)
    chosen_corners = chosen_corners_of(args, kit)
    shapes = waveform.judging([k.name for k in chosen_corners], args.waveform)
    with BuildLock(args.build):
        runner = runner_of(args, kit)
        started = time.time()
        progress(f"switching: {len(chosen)} cells at {len(chosen_corners)} corners, {args.view} view, "
                 f"-j {runner.jobs}, watchdog {runner.watchdog:g} s")
        lines, missed, unjudged = until_stopped(runner, lambda: switching.check(
            kit, args.view, chosen, chosen_corners, runner, shapes, args.build))
    for line in lines:
        print(line)
    progress(f"switching: {runner.count} ngspice runs, {time.time() - started:.1f} s wall with -j {runner.jobs}")
    return verdict(missed, unjudged)


def verdict(missed, unjudged):
    """switching's last lines and exit status: a miss, a table or cell it could not judge, or both."""
    if missed:
        print("switching: the switching-energy gate missed (5 % or 1 fJ, whichever is larger)",
              file=sys.stderr)
    if unjudged:
        print("switching: the switching-energy gate could not judge every table (rows marked cannot judge)",
              file=sys.stderr)
    return 1 if missed or unjudged else 0


def until_stopped(runner, work):
    """work(), then close the runner. Ctrl-C, SIGTERM or an error ends every run first, so that
    closing never waits on a hung ngspice."""
    try:
        return work()
    except BaseException:
        runner.stop()
        raise
    finally:
        runner.close()


def _names(text, option, what):
    """A comma-separated option's names: none empty, none twice."""
    names = [name.strip() for name in text.split(",")]
    if not any(names):
        raise PathError(f"{option} names no {what}")
    if not all(names):
        raise PathError(f"{option} '{text}' has an empty name")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise PathError(f"{option} names {', '.join(twice)} more than once")
    return names


def _gate(args, name, what, check, missed):
    """A gate command under the build lock: its lines, then exit 1 with missed when it fails."""
    kit = Kit(args.kit)
    chosen_corners = corners(_names(args.corners, "--corners", "corner"), kit)
    for k in chosen_corners:
        paths.shape_of(k)
    rows = pending.read(args.pending)
    with BuildLock(args.build):
        runner = Runner(kit, jobs=args.jobs, build=args.build, watchdog=args.watchdog)
        started = time.time()
        progress(f"{name}: {what} at {len(chosen_corners)} corners, {args.view} view, "
                 f"-j {runner.jobs}, watchdog {runner.watchdog:g} s")
        lines, passed = until_stopped(runner, lambda: check(kit, chosen_corners, runner, rows))
    for line in lines:
        print(line)
    progress(f"{name}: {runner.count} ngspice runs, {time.time() - started:.1f} s wall with -j {runner.jobs}")
    if not passed:
        print(f"{name}: {missed}", file=sys.stderr)
        return 1
    return 0


def command_paths(args):
    found = {case.name: case for case in paths.cases()}
    names = _names(args.paths, "--paths", "path") if args.paths is not None else sorted(found)
    unknown = [name for name in names if name not in found]
    if unknown:
        raise PathError(f"--paths {', '.join(unknown)}: no such file in {paths.CASES}")
    return _gate(args, "paths", f"{len(names)} paths", lambda kit, chosen, runner, rows: paths.check(
        kit, chosen, [found[name] for name in names], runner, rows, args.view, args.build),
        f"a whole path missed {100 * paths.PATH_BOUND:.0f} %, a pending row is wrong or a case could "
        f"not be judged")


def command_effort(args):
    return _gate(args, "effort", f"{len(effort.units())} arcs", lambda kit, chosen, runner, rows: effort.check(
        kit, chosen, runner, rows, args.view, args.build),
        "a run failed, a table was not written or a pending row is wrong")


def command_pending(args):
    rows = pending.read(args.file)
    print(f"{args.file}: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    accuracy = pending.accuracy_rows(rows)
    for key, reason in accuracy:
        print(f"an accuracy check stands on the pending list: {key}", file=sys.stderr)
    return 1 if accuracy else 0


def corner_options(command):
    command.add_argument("--corners", help="comma-separated corner names such as slow_0.6_-55 "
                         f"(default: the shipped corners, {', '.join(SHIPPED)})")
    command.add_argument("--process", help="the grid's processes, of typ,slow,fast (default: all)")
    command.add_argument("--vdd", help="the grid's supply factors, of nom,0.8,0.6 (default: all)")
    command.add_argument("--temp", help="the grid's temperatures in C, of -55,-40,25,125 (default: all)")


def scheduler_option(command):
    command.add_argument("--scheduler", help="address of a dask.distributed scheduler whose workers "
                         "run the ngspice units instead of the local pool; -j is then the cluster's")


def run_options(command):
    command.add_argument("-j", "--jobs", type=jobs, default=default_jobs(),
                         help=f"ngspice runs at once, at most {MOST_JOBS} (default: the cores this "
                              f"process may use, at most {MOST_JOBS})")
    command.add_argument("--watchdog", type=seconds, default=WATCHDOG, metavar="SECONDS",
                         help="end and fail a run that has not returned after this many seconds, with "
                              f"a line at half of it (default: {WATCHDOG})")


def negative_values(argv):
    """--temp -55,-40 as --temp=-55,-40, since argparse takes '-55,-40' for an option."""
    joined = []
    for word in argv:
        if joined and joined[-1] in ("--temp", "--vdd", "--process") and word.startswith("-"):
            joined[-1] = f"{joined[-1]}={word}"
        else:
            joined.append(word)
    return joined


def command_adders(args):
    kit = Kit(args.kit)
    chosen = corners(_names(args.corners, "--corners", "corner"), kit)
    try:
        width = int(args.width)
    except ValueError:
        raise AdderError(f"--width '{args.width}' is not a whole number of bits")
    names = [k.name for k in chosen]
    with BuildLock(args.build):
        if args.without_timing:
            lines = adders.run(width, names, args.build)
        else:
            runner = Runner(kit, jobs=args.jobs, build=args.build, watchdog=args.watchdog)
            lines = until_stopped(runner, lambda: adders.run(width, names, args.build, kit, runner, args.view))
    for line in lines:
        print(line)
    return 0


def parser():
    top = argparse.ArgumentParser(prog="egcarry", description="IHP SG13G2 cells with ngspice")
    top.add_argument("--build", default="build",
                     help="build folder (default: build); comes before the command")
    top.add_argument("--kit", default="ihp-sg13g2")
    commands = top.add_subparsers(dest="command", required=True)

    c = commands.add_parser("char", help="characterise cells into NLDM Liberty")
    c.add_argument("--cells", required=True, help="comma-separated cell names")
    corner_options(c)
    c.add_argument("--view", default="extracted", choices=VIEWS)
    c.add_argument("--waveform",
                   help="signoff configuration whose [models] waveform drives every input (default: "
                        "at each corner, that of the one configuration of the project that judges it)")
    run_options(c)
    scheduler_option(c)
    c.set_defaults(run=command_char)

    w = commands.add_parser("liberty", help="write Liberty again from build/char without simulating")
    w.add_argument("--cells", required=True)
    corner_options(w)
    w.set_defaults(run=command_liberty)

    e = commands.add_parser("switching", help="rise plus fall internal energy of the written Liberty "
                            "at unseen points against ngspice; fails past 5 %% or 1 fJ")
    e.add_argument("--cells", required=True)
    corner_options(e)
    e.add_argument("--view", default="extracted", choices=VIEWS)
    e.add_argument("--waveform", help="as for char")
    run_options(e)
    scheduler_option(e)
    e.set_defaults(run=command_switching)

    t = commands.add_parser("paths", help="time the paths of tests/cases/paths by OpenSTA on build/lib/CORNER "
                            "and by ngspice; fails past 10 %% on a whole path")
    t.add_argument("--corners", required=True, help="comma-separated corner names")
    t.add_argument("--paths", help="comma-separated path names (default: every path)")
    t.add_argument("--view", default="extracted", choices=VIEWS)
    t.add_argument("--pending", default="signoff/pending", help="the pending list whose stage rows are checked")
    run_options(t)
    t.set_defaults(run=command_paths)

    f = commands.add_parser("effort", help="logical effort g and p of every arc and output edge into "
                            "build/effort/CORNER.csv; lines past 5 %% stand in the pending list")
    f.add_argument("--corners", required=True, help="comma-separated corner names")
    f.add_argument("--view", default="extracted", choices=VIEWS)
    f.add_argument("--pending", default="signoff/pending", help="the pending list whose effort rows are checked")
    run_options(f)
    f.set_defaults(run=command_effort)

    a = commands.add_parser("adders", help="Kogge-Stone and sparse-tree netlists: random vectors, Yosys SAT "
                            "proof, binding to every corner's libraries, structure recount, wires, OpenSTA's "
                            "slowest path, its path deck within 10 %% and the LE estimate")
    a.add_argument("--width", required=True, help="8, 16, 32 or 64")
    a.add_argument("--corners", required=True, help="comma-separated corner names, each with all seven cells written")
    a.add_argument("--view", default="extracted", choices=VIEWS)
    a.add_argument("--without-timing", action="store_true",
                   help="stop after the recount and the small design: no wires, OpenSTA or path decks")
    run_options(a)
    a.set_defaults(run=command_adders)

    p = commands.add_parser("pending", help="print the pending list; fail if it holds an accuracy check")
    p.add_argument("file", nargs="?", default="signoff/pending")
    p.set_defaults(run=command_pending)
    return top


def _terminate(number, frame):
    raise KeyboardInterrupt


def main(argv=None):
    args = parser().parse_args(negative_values(sys.argv[1:] if argv is None else argv))
    # SIGTERM stops a command as Ctrl-C does: no new run, no file written after it. The caller's
    # handler comes back when the command ends.
    previous = signal.signal(signal.SIGTERM, _terminate)
    try:
        check_options(args)
        return args.run(args)
    except (KeyboardInterrupt, Stopped):
        print("egcarry: stopped; no run was started and no file written after the stop", file=sys.stderr)
        return STOPPED
    except (KitError, CornerError, CellError, RunError, PendingError, FileNotFoundError, BuildError,
            RecordError, LibertyError, WaveformError, GateError, PathError, EffortError, AdderError,
            WidthError, VerilogError, SimulationError, RecountError, YosysError, WireError, StaError,
            DeckError) as error:
        print(f"egcarry: {error}", file=sys.stderr)
        return 1
    finally:
        signal.signal(signal.SIGTERM, previous)


if __name__ == "__main__":
    sys.exit(main())
