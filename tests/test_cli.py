import json
import os
import select
import signal
import subprocess
import sys
import time
from contextlib import contextmanager
from pathlib import Path

import pytest

from egcarry import cli
from egcarry.cells import cell
from egcarry.char import RecordError
from egcarry.corners import corner
from egcarry.files import BuildError, BuildLock, write_whole
from egcarry.liberty.writer import LibertyError
from egcarry import char, switching, waveform
from egcarry.spice import run as spice_run
from egcarry.spice.run import MOST_JOBS, WATCHDOG, RunError, Runner, usable_cores

ROOT = Path(__file__).resolve().parent.parent
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")


# A GOOD RECORD
# sg13g2_inv_1 at typ_nom_25 with made-up figures, 3 slews x 4 loads. Its input toggles always
# move the output, so it has no pin energy.
def record():
    slews, loads = [0.02, 0.1, 0.4], [0.001, 0.005, 0.02, 0.08]
    tables = {name: [[round(0.01 + k * 0.1 + 0.2 * s + 3 * l, 6) for l in loads] for s in slews]
              for k, name in enumerate(TABLES)}
    return {
        "cell": "sg13g2_inv_1", "corner": "typ_nom_25", "view": "schematic", "family": "core",
        "process": "typ", "vdd": 1.2, "temp": 25, "extrapolated": False, "status": "passed",
        "failures": [], "transients": 0,
        "waveform": {"configuration": "signoff/egcarry.toml", "source": "signoff/waveform_typ_nom_25.toml",
                     "points": [[0.0, 0.0], [0.5, 0.2], [1.5, 0.8], [3.0, 1.0]]},
        "arcs": [{"pin": "A", "output": "Y", "when": "", "sdf_cond": "",
                  "timing_sense": "negative_unate", "index_1": slews, "index_2": loads,
                  "tables": tables}],
        "pin_energy": [],
        "capacitance": {"A": {"capacitance": 0.0025, "rise_capacitance": 0.0026,
                              "fall_capacitance": 0.0024}},
        "leakage": {"cell_leakage_power": 60.0,
                    "states": [{"when": "!A", "value": 50.0}, {"when": "A", "value": 70.0}]},
    }


def place(build, result):
    path = Path(build) / "char" / result["corner"] / f"{result['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))
    return path


LIBRARY = Path("lib") / "typ_nom_25" / "sg13g2_inv_1.lib"
LIBERTY = ["liberty", "--cells", "sg13g2_inv_1", "--corners", "typ_nom_25"]


@pytest.fixture
def written(kit, tmp_path):
    """A build folder with a good record and the library written from it."""
    place(tmp_path, record())
    assert cli.main(["--build", str(tmp_path)] + LIBERTY) == 0
    library = tmp_path / LIBRARY
    return tmp_path, library, library.read_bytes()


def test_liberty_writes(written):
    build, library, text = written
    assert b"cell (sg13g2_inv_1)" in text
    assert not [p for p in library.parent.iterdir() if p.name.startswith(".")]


# BROKEN RECORDS
# Each fails naming the record, and the library written before stays as it was.
def drop_row(result):
    result["arcs"][0]["tables"]["cell_fall"].pop(1)


def drop_column(result):
    result["arcs"][0]["tables"]["rise_transition"][2].pop()


def not_a_number(result):
    result["arcs"][0]["tables"]["cell_rise"][1][1] = float("nan")


def flat_index(result):
    result["arcs"][0]["index_2"][2] = result["arcs"][0]["index_2"][1]


def no_capacitance(result):
    del result["capacitance"]["A"]["fall_capacitance"]


def text_value(result):
    result["arcs"][0]["tables"]["fall_transition"][0][0] = "0.1"


@pytest.mark.parametrize("damage, says", [
    (drop_row, "cell_fall has 2 rows of 4 values for a 3x4 index"),
    (drop_column, "rise_transition has 3 rows of 3/4 values for a 3x4 index"),
    (not_a_number, "cell_rise holds a value that is not a finite number"),
    (flat_index, "an index does not rise strictly"),
    (no_capacitance, "field 'fall_capacitance' missing"),
    (text_value, "fall_transition holds a value that is not a finite number"),
])
def test_broken_record(written, capsys, damage, says):
    build, library, before = written
    result = record()
    damage(result)
    path = place(build, result)
    capsys.readouterr()
    assert cli.main(["--build", str(build)] + LIBERTY) == 1
    error = capsys.readouterr().err
    assert str(path) in error and says in error
    assert library.read_bytes() == before


def test_record_cut_short(written, capsys):
    build, library, before = written
    path = place(build, record())
    path.write_text(path.read_text()[:400])
    capsys.readouterr()
    assert cli.main(["--build", str(build)] + LIBERTY) == 1
    error = capsys.readouterr().err
    assert str(path) in error and "not a whole char record" in error
    assert library.read_bytes() == before


def test_record_of_another_cell(written, capsys):
    build, library, before = written
    result = record()
    result["cell"] = "sg13g2_nand2_2"
    path = place(build, result)
    path.rename(path.with_name("sg13g2_inv_1.json"))
    assert cli.main(["--build", str(build)] + LIBERTY) == 1
    assert "is not the char record of sg13g2_inv_1 at typ_nom_25" in capsys.readouterr().err
    assert library.read_bytes() == before


# WHOLE FILES
def test_write_whole_keeps_old_file(tmp_path, monkeypatch):
    path = tmp_path / "x.lib"
    path.write_text("old")

    def fail(source, target):
        raise OSError("disk full")
    monkeypatch.setattr(os, "replace", fail)
    with pytest.raises(OSError):
        write_whole(path, "new")
    assert path.read_text() == "old"
    assert [p.name for p in tmp_path.iterdir()] == ["x.lib"]


# ONE COMMAND A BUILD FOLDER
@pytest.mark.parametrize("command", [
    LIBERTY,
    ["char", "--cells", "sg13g2_inv_1", "--corners", "typ_nom_25", "--view", "schematic", "-j", "1"],
])
def test_second_command_refused(written, capsys, command):
    build, library, before = written
    with BuildLock(build):
        assert cli.main(["--build", str(build)] + command) == 1
    assert "is in use by another egcarry command" in capsys.readouterr().err
    assert library.read_bytes() == before
    assert not (build / "run").exists()


def test_lock_released(written):
    build, _, _ = written
    with BuildLock(build):
        pass
    assert cli.main(["--build", str(build)] + LIBERTY) == 0


# ARGUMENTS
@pytest.mark.parametrize("cells, says", [
    ("", "no cell named"),
    (",", "no cell named"),
    ("sg13g2_inv_1,,sg13g2_nand2_2", "has an empty name"),
    ("sg13g2_inv_1,sg13g2_inv_1", "names sg13g2_inv_1 more than once"),
    ("sg13g2_inv_9", "unknown cell 'sg13g2_inv_9'"),
])
def test_bad_cells(kit, tmp_path, capsys, cells, says):
    code = cli.main(["--build", str(tmp_path), "char", "--cells", cells, "--view", "schematic"])
    assert code == 1
    assert says in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_corner_twice(kit, tmp_path, capsys):
    code = cli.main(["--build", str(tmp_path), "char", "--cells", "sg13g2_inv_1",
                     "--corners", "typ_nom_25,typ_nom_25", "--view", "schematic"])
    assert code == 1
    assert "typ_nom_25 named more than once" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["0", "-1", "two", "", "65"])
def test_bad_jobs(tmp_path, capsys, value):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--build", str(tmp_path), "char", "--cells", "sg13g2_inv_1", "-j", value])
    assert stop.value.code == 2
    assert "argument -j/--jobs" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_jobs_bound():
    assert MOST_JOBS == 64
    assert cli.jobs("64") == 64
    with pytest.raises(Exception, match="at most 64 ngspice runs at once"):
        cli.jobs("65")


def test_jobs_follow_affinity(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 3})
    assert usable_cores() == 2
    args = cli.parser().parse_args(["char", "--cells", "sg13g2_inv_1"])
    assert args.jobs == 2


# A machine of more cores than the bound runs at the bound by default.
@pytest.mark.parametrize("cores, default", [(64, 64), (65, 64), (100, 64)])
def test_default_jobs_bounded(monkeypatch, cores, default):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(cores)))
    for command in (["char", "--cells", "sg13g2_inv_1"], ["switching", "--cells", "sg13g2_inv_1"],
                    ["paths", "--corners", "typ_nom_25"]):
        assert cli.parser().parse_args(command).jobs == default


@pytest.mark.parametrize("value", [0, -1])
def test_runner_refuses_jobs(kit, tmp_path, value):
    with pytest.raises(RunError, match="must be 1 or more"):
        Runner(kit, jobs=value, build=tmp_path)


def test_runner_refuses_jobs_past_bound(kit, tmp_path):
    with pytest.raises(RunError, match="at most 64 ngspice runs at once"):
        Runner(kit, jobs=65, build=tmp_path)
    assert not (tmp_path / "run").exists()


# THE WATCHDOG OPTION
@pytest.mark.parametrize("command", [["char", "--cells", "sg13g2_inv_1"],
                                     ["switching", "--cells", "sg13g2_inv_1"],
                                     ["paths", "--corners", "typ_nom_25"]])
def test_watchdog_option(command):
    assert WATCHDOG == 900
    assert cli.parser().parse_args(command).watchdog == 900
    assert cli.parser().parse_args(command + ["--watchdog", "0.5"]).watchdog == 0.5


@pytest.mark.parametrize("value", ["0", "-1", "", "ten", "nan", "inf"])
def test_bad_watchdog(tmp_path, capsys, value):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--build", str(tmp_path), "char", "--cells", "sg13g2_inv_1", "--watchdog", value])
    assert stop.value.code == 2
    assert "argument --watchdog" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("value", [0, -1, float("nan"), float("inf"), True, "900"])
def test_runner_refuses_watchdog(kit, tmp_path, value):
    with pytest.raises(RunError, match="watchdog"):
        Runner(kit, jobs=1, build=tmp_path, watchdog=value)


def test_runner_of_takes_watchdog(kit, tmp_path):
    args = cli.parser().parse_args(["--build", str(tmp_path), "char", "--cells", "sg13g2_inv_1",
                                    "-j", "1", "--watchdog", "12.5"])
    runner = cli.runner_of(args, kit)
    try:
        assert runner.watchdog == 12.5 and runner.jobs == 1
    finally:
        runner.close()


# EMPTY OR DANGLING OPTION VALUES
# Each is refused by name; none means the option left out.
@pytest.mark.parametrize("words, says", [
    (["--corners", ""], "--corners '' names no corner"),
    (["--corners", " , "], "--corners ' , ' names no corner"),
    (["--corners", "typ_nom_25,"], "--corners 'typ_nom_25,' has an empty name"),
    (["--corners", ",typ_nom_25"], "--corners ',typ_nom_25' has an empty name"),
    (["--process", ""], "--process '' names no process"),
    (["--vdd", ""], "--vdd '' names no supply factor"),
    (["--temp", ""], "--temp '' names no temperature"),
    (["--process", "typ,"], "--process 'typ,' has an empty name"),
    (["--scheduler", ""], "--scheduler '' names no address"),
    (["--scheduler", "  "], "--scheduler '  ' names no address"),
])
@pytest.mark.parametrize("command", ["char", "switching"])
def test_empty_option_value(kit, tmp_path, capsys, command, words, says):
    build = tmp_path / "build"
    code = cli.main(["--build", str(build), command, "--cells", "sg13g2_inv_1", "--view", "schematic"] + words)
    assert code == 1
    assert says in capsys.readouterr().err
    assert not build.exists()


@pytest.mark.parametrize("words, says", [
    (["--corners", ""], "--corners '' names no corner"),
    (["--corners", "typ_nom_25,"], "--corners 'typ_nom_25,' has an empty name"),
    (["--vdd", ""], "--vdd '' names no supply factor"),
])
def test_empty_option_value_liberty(kit, tmp_path, capsys, words, says):
    code = cli.main(["--build", str(tmp_path), "liberty", "--cells", "sg13g2_inv_1"] + words)
    assert code == 1
    assert says in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("words, says", [
    (["--build", "", "char", "--cells", "sg13g2_inv_1"], "--build '' names no folder"),
    (["--build", " ", "liberty", "--cells", "sg13g2_inv_1"], "--build ' ' names no folder"),
    (["char", "--cells", "sg13g2_inv_1", "--waveform", ""], "--waveform '' names no file"),
    (["switching", "--cells", "sg13g2_inv_1", "--waveform", " "], "--waveform ' ' names no file"),
    (["paths", "--corners", "typ_nom_25", "--pending", ""], "--pending '' names no file"),
])
def test_empty_file_option(kit, tmp_path, monkeypatch, capsys, words, says):
    monkeypatch.chdir(tmp_path)
    assert cli.main(words) == 1
    assert capsys.readouterr().err == f"egcarry: {says}\n"
    assert not any(tmp_path.iterdir())


# A BAD SCHEDULER ADDRESS
# One line on stderr, no traceback.
@pytest.mark.parametrize("address", ["not an address", "127.0.0.1", "localhost:"])
def test_bad_scheduler_address(kit, tmp_path, capfd, address):
    code = cli.main(["--build", str(tmp_path), "switching", "--cells", "sg13g2_inv_1", "--corners",
                     "typ_nom_25", "--view", "schematic", "--scheduler", address])
    assert code == 1
    lines = capfd.readouterr().err.strip().splitlines()
    assert lines[-1].startswith(f"egcarry: --scheduler {address}: not the address of a dask.distributed "
                                "scheduler, such as tcp://10.0.0.5:8786")
    assert not [line for line in lines if "Traceback" in line]


# A BUILD FOLDER THAT IS A FILE
@pytest.mark.parametrize("under", ["", "sub", "sub/deeper"])
@pytest.mark.parametrize("command", [LIBERTY, ["char", "--cells", "sg13g2_inv_1", "--corners", "typ_nom_25",
                                               "--view", "schematic"]])
def test_build_is_a_file(kit, tmp_path, capsys, under, command):
    blocker = tmp_path / "taken"
    blocker.write_text("a file\n")
    build = blocker / under if under else blocker
    code = cli.main(["--build", str(build)] + command)
    assert code == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1
    where = "names" if not under else "lies under"
    assert error[0] == (f"egcarry: --build {build} {where} the file {blocker}, not a folder: give --build "
                        "a folder or a path where one can be made")
    assert blocker.read_text() == "a file\n"


# A HUNG NGSPICE
# The stand-in records its own process number and a child's, then never returns.
HUNG = """#!/bin/sh
sleep 100000 &
echo $! >> "$EGCARRY_TEST_PIDS"
echo $$ >> "$EGCARRY_TEST_PIDS"
wait
"""


@pytest.fixture
def hung(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(HUNG)
    script.chmod(0o755)
    pids = tmp_path / "pids"
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("EGCARRY_TEST_PIDS", str(pids))
    yield pids

    # A failed test leaves no stand-in running.
    for pid in recorded(pids):
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


@contextmanager
def command_running(command):
    """The command in a process of its own, killed at the end if a failed test left it running."""
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        yield process
    finally:
        if process.poll() is None:
            process.kill()
            process.communicate()


def recorded(pids):
    return [int(line) for line in pids.read_text().split()] if pids.exists() else []


# A SIGKILL ends a process when the kernel next runs it, so a check right after the kill races
# it. Each recorded process is waited on through a pidfd, which turns readable when the process
# has ended (a zombie has ended). The bound only fails a process that never ends.
def ended(pids, seconds=60):
    for pid in recorded(pids):
        try:
            handle = os.pidfd_open(pid)
        except ProcessLookupError:
            continue
        try:
            poller = select.poll()
            poller.register(handle, select.POLLIN)
            if not poller.poll(seconds * 1000):
                return False
        finally:
            os.close(handle)
    return True


def test_ended_waits_on_a_live_process(tmp_path):
    pids = tmp_path / "pids"
    child = subprocess.Popen(["sleep", "100000"])
    try:
        pids.write_text(f"{child.pid}\n")
        assert not ended(pids, seconds=1)
    finally:
        child.kill()
        child.wait()
    assert ended(pids)


def test_watchdog_fails_hung_run(kit, tmp_path, hung, capsys):
    runner = Runner(kit, jobs=1, build=tmp_path / "build", watchdog=2)
    try:
        with pytest.raises(RunError, match="did not return within the watchdog's 2 s"):
            runner.run("hung", "* a deck the stand-in never reads\n")
    finally:
        runner.close()
    assert len(recorded(hung)) == 2
    assert ended(hung)
    notices = [line for line in capsys.readouterr().err.splitlines() if "of the watchdog's" in line]
    assert len(notices) == 1
    assert notices[0].startswith("ngspice has run 1 s, 50 % of the watchdog's 2 s, on deck ")
    assert notices[0].endswith("hung.sp; the watchdog ends it at 2 s")


# HALF THE WATCHDOG
# The stand-in returns once the release file exists. The test's progress makes it when the
# notice is printed, so a run that passes half the watchdog prints the line and still returns
# its result; the watchdog can only fail a run. A run released from the start prints nothing.
RELEASED = """#!/bin/sh
while [ ! -e "$EGCARRY_TEST_RELEASE" ]; do sleep 0.05; done
echo "egc done=1"
"""


@pytest.mark.parametrize("released_first", [False, True])
def test_watchdog_notice(kit, tmp_path, monkeypatch, released_first):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(RELEASED)
    (folder / "ngspice").chmod(0o755)
    release = tmp_path / "release"
    if released_first:
        release.touch()
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("EGCARRY_TEST_RELEASE", str(release))
    lines = []

    def progress(message):
        lines.append(message)
        release.touch()
    monkeypatch.setattr(spice_run, "progress", progress)
    runner = Runner(kit, jobs=1, build=tmp_path / "build", watchdog=4)
    try:
        result = runner.run("slow", "* a deck the stand-in never reads\n")
    finally:
        runner.close()
    assert "egc done=1" in result.text
    if released_first:
        assert lines == []
    else:
        assert len(lines) == 1 and lines[0].startswith("ngspice has run 2 s, 50 % of the watchdog's 4 s")


def wait_for(pids, count, seconds=60):
    for _ in range(seconds * 10):
        if len(recorded(pids)) >= count:
            return
        time.sleep(0.1)
    raise AssertionError(f"the stand-in ngspice did not start {count} runs")


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT])
def test_stop_ends_every_run(written, hung, number):
    build, library, before = written
    record_path = build / "char" / "typ_nom_25" / "sg13g2_inv_1.json"
    record_before = record_path.read_bytes()
    command = [sys.executable, "-m", "egcarry", "--build", str(build), "char", "--cells", "sg13g2_inv_1",
               "--corners", "typ_nom_25", "--view", "schematic", "-j", "2"]
    with command_running(command) as process:
        wait_for(hung, 4)
        process.send_signal(number)
        out, err = process.communicate(timeout=60)
    assert process.returncode == 130, err
    assert "stopped; no run was started and no file written after the stop" in err

    # No run outlives char, none starts after the stop, and the good files stay as they were.
    assert ended(hung)
    assert len(recorded(hung)) == 4
    assert library.read_bytes() == before
    assert record_path.read_bytes() == record_before
    assert not record_path.with_name("sg13g2_inv_1.failed.json").exists()


# switching stops as char does. Its first run is the cell's leakage deck, which hangs.
@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT])
def test_stop_ends_switching(written, hung, number):
    build, library, before = written
    command = [sys.executable, "-m", "egcarry", "--build", str(build), "switching", "--cells",
               "sg13g2_inv_1", "--corners", "typ_nom_25", "--view", "schematic", "-j", "2"]
    with command_running(command) as process:
        wait_for(hung, 2)
        process.send_signal(number)
        out, err = process.communicate(timeout=60)
    assert process.returncode == 130, err
    assert err.splitlines()[-1] == "egcarry: stopped; no run was started and no file written after the stop"
    assert ended(hung)
    assert len(recorded(hung)) == 2
    assert library.read_bytes() == before
    assert not (build / "switching").exists()


# paths stops as char does. Its path and FO4 parts are stand-ins here, so that each path is one
# hung run; the command, its runner and paths.check are the product's.
PATHS_DRIVER = """import sys
from egcarry import cli, paths


def fo4_slews(build, corner):
    return {"rise": 0.05, "fall": 0.05}


def time_path(kit, corner, case, slews, runner, *rest):
    runner.run("hung_" + case.name, "* a deck the stand-in never reads\\n")


paths.fo4_slews = fo4_slews
paths.time_path = time_path
sys.exit(cli.main(sys.argv[1:]))
"""


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT])
def test_stop_ends_paths(kit, tmp_path, hung, number):
    driver = tmp_path / "driver.py"
    driver.write_text(PATHS_DRIVER)
    build = tmp_path / "build"
    command = [sys.executable, str(driver), "--build", str(build), "paths", "--corners", "typ_nom_25",
               "--paths", "choose_1,choose_2", "--view", "schematic", "-j", "2"]
    with command_running(command) as process:
        wait_for(hung, 4)
        process.send_signal(number)
        out, err = process.communicate(timeout=60)
    assert process.returncode == 130, err
    assert err.splitlines()[-1] == "egcarry: stopped; no run was started and no file written after the stop"
    assert ended(hung)
    assert len(recorded(hung)) == 4
    assert not (build / "paths").exists()


# PROGRESS
# Each refinement pass and each finished arc print a line on stderr.
def test_progress_per_arc(tmp_path, header, capsys):
    from egcarry import char
    from test_refinement import AXIS_LOADS, AXIS_SLEWS, arc_run, smooth

    run = arc_run(smooth, tmp_path, header)
    summary, failure, _, energies, pin_summaries = char._arc(run.setup, run.arc, AXIS_SLEWS, AXIS_LOADS, [])
    assert energies == [] and pin_summaries == []
    assert failure is None
    lines = capsys.readouterr().err.splitlines()
    assert lines[0].startswith("sg13g2_inv_1 at typ_nom_25: A->Y pass 1, 7x9 points, ")
    assert lines[-1] == (f"sg13g2_inv_1 at typ_nom_25: A->Y: {len(summary['index_1'])}x"
                         f"{len(summary['index_2'])} points, {summary['passes']} passes, "
                         f"{summary['transients']} transients")
    assert len(lines) == summary["passes"] + 1


# THE CONFIGURATION'S INPUT EDGE
# char drives the shape of the configuration that judges the corner, and refuses any other.
def test_corner_not_judged(kit, tmp_path, capsys):
    code = cli.main(["--build", str(tmp_path), "char", "--cells", "sg13g2_inv_1",
                     "--corners", "typ_nom_25,slow_0.6_-55", "--view", "schematic",
                     "--waveform", "signoff/egcarry.toml"])
    assert code == 1
    error = capsys.readouterr().err
    assert "no configuration judges corner slow_0.6_-55 (of signoff/egcarry.toml)" in error
    assert not any(tmp_path.iterdir())


def test_corner_judged_by_none(kit, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(waveform, "GRID_FOLDER", str(tmp_path / "nogrid"))
    build = tmp_path / "build"
    code = cli.main(["--build", str(build), "char", "--cells", "sg13g2_inv_1",
                     "--corners", "typ_nom_25,typ_0.8_25", "--view", "schematic"])
    assert code == 1
    error = capsys.readouterr().err
    assert ("no configuration judges corner typ_0.8_25 (of signoff/egcarry.toml, "
            "signoff/egcarry_edges.toml)") in error
    assert not build.exists()


@pytest.mark.parametrize("text, says", [
    (None, "cannot be read"),
    ("kind = 'models'\n", "no [models] waveform"),
    ("[models]\nwaveform = [[0, 0], [1, 0.5], [0.5, 1]]\n", "time does not rise"),
])
def test_bad_configuration(kit, tmp_path, capsys, text, says):
    configuration = tmp_path / "configuration.toml"
    if text is not None:
        configuration.write_text(text)
    build = tmp_path / "build"
    code = cli.main(["--build", str(build), "char", "--cells", "sg13g2_inv_1", "--corners",
                     "typ_nom_25", "--view", "schematic", "--waveform", str(configuration)])
    assert code == 1
    assert says in capsys.readouterr().err
    assert not build.exists()


# THE CORNER GRID ON THE COMMAND LINE
# --temp takes negative values as the specification writes them, with a space.
def test_negative_values():
    assert cli.negative_values(["char", "--temp", "-55,-40", "--vdd", "0.6"]) == \
        ["char", "--temp=-55,-40", "--vdd", "0.6"]
    assert cli.negative_values(["char", "-j", "2", "--temp", "25"]) == ["char", "-j", "2", "--temp", "25"]


def arguments(*words):
    return cli.parser().parse_args(cli.negative_values(["char", "--cells", "sg13g2_inv_1", *words]))


@pytest.mark.parametrize("words, names", [
    ((), ["typ_nom_25", "slow_nom_125", "fast_nom_-40"]),
    (("--corners", "slow_0.6_-55"), ["slow_0.6_-55"]),
    (("--process", "slow", "--vdd", "0.6", "--temp", "-55,125"), ["slow_0.6_-55", "slow_0.6_125"]),
    (("--vdd", "nom,0.8,0.6", "--temp", "-55,-40,25,125"), None),
])
def test_chosen_corners(kit, words, names):
    chosen = [k.name for k in cli.chosen_corners_of(arguments(*words), kit)]
    if names is None:
        assert len(chosen) == 36 and chosen[0] == "typ_nom_-55"
    else:
        assert chosen == names


def test_corners_and_grid_refused(kit, tmp_path, capsys):
    code = cli.main(["--build", str(tmp_path), "char", "--cells", "sg13g2_inv_1",
                     "--corners", "typ_nom_25", "--temp", "-55", "--view", "schematic"])
    assert code == 1
    assert "give --corners or the grid's --process, --vdd and --temp, not both" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_grid_value_refused(kit, tmp_path, capsys):
    code = cli.main(["--build", str(tmp_path), "char", "--cells", "sg13g2_inv_1",
                     "--vdd", "0.7", "--view", "schematic"])
    assert code == 1
    assert "--vdd 0.7: not one of nom, 0.8, 0.6" in capsys.readouterr().err


# A FAILED RERUN
# Every run of the stand-in fails at once. The rerun leaves the cell out and exits 3, keeps the
# last good library and record, and puts its failed record beside them.
FAILING = """#!/bin/sh
exit 1
"""


@pytest.fixture
def failing(tmp_path, monkeypatch):
    folder = tmp_path / "failing"
    folder.mkdir()
    (folder / "ngspice").write_text(FAILING)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


CHAR = ["char", "--cells", "sg13g2_inv_1", "--corners", "typ_nom_25", "--view", "schematic", "-j", "2"]


def test_failed_rerun_keeps_last_good(written, failing, capsys):
    build, library, before = written
    record_path = build / "char" / "typ_nom_25" / "sg13g2_inv_1.json"
    record_before = record_path.read_bytes()
    capsys.readouterr()
    assert cli.main(["--build", str(build)] + CHAR) == cli.LEFT_OUT
    lines = capsys.readouterr().out.splitlines()

    failed = record_path.with_name("sg13g2_inv_1.failed.json")
    assert json.loads(failed.read_text())["status"] == "failed"
    assert library.read_bytes() == before
    assert record_path.read_bytes() == record_before
    assert lines[:3] == [
        f"wrote {failed}",
        f"kept {library} of the last good run of sg13g2_inv_1 at typ_nom_25, beside the failed record {failed}",
        f"kept {record_path} of the last good run of sg13g2_inv_1 at typ_nom_25, beside the failed record {failed}",
    ]
    assert lines[3].startswith("left out: sg13g2_inv_1 at typ_nom_25: ngspice exited 1")
    assert lines[4:] == [f"wrote {build / 'lib' / 'egcarry_typ_nom_25.lib'}"]

    # liberty writes the library again from the last good record.
    assert cli.main(["--build", str(build)] + LIBERTY) == 0
    assert library.read_bytes() == before


def test_failed_first_run(kit, tmp_path, failing, capsys):
    assert cli.main(["--build", str(tmp_path)] + CHAR) == cli.LEFT_OUT
    lines = capsys.readouterr().out.splitlines()
    failed = tmp_path / "char" / "typ_nom_25" / "sg13g2_inv_1.failed.json"
    assert lines[0] == f"wrote {failed}"
    assert lines[1].startswith("left out: sg13g2_inv_1 at typ_nom_25: ")
    assert lines[2:] == [f"no library written at typ_nom_25, so no {tmp_path / 'lib' / 'egcarry_typ_nom_25.lib'}"]
    assert not (tmp_path / LIBRARY).exists()
    assert not (tmp_path / "lib" / "egcarry_typ_nom_25.lib").exists()
    assert not failed.with_name("sg13g2_inv_1.json").exists()

    # With no good record, liberty reads the failed one and leaves the cell out.
    assert cli.main(["--build", str(tmp_path)] + LIBERTY) == 0
    assert capsys.readouterr().out.startswith("left out: sg13g2_inv_1 at typ_nom_25: ")


# A run that passes writes its library and record and drops the failed record beside them.
def test_pass_drops_failed_record(kit, tmp_path):
    failed = record()
    failed.update(status="failed", failures=["ngspice exited 1"])
    failed_path = char.save(failed, tmp_path)
    assert failed_path == tmp_path / "char" / "typ_nom_25" / "sg13g2_inv_1.failed.json"
    written, kept = cli.keep(record(), kit, tmp_path)
    assert written == [tmp_path / LIBRARY, tmp_path / "char" / "typ_nom_25" / "sg13g2_inv_1.json"]
    assert kept == [] and not failed_path.exists()
    assert char.load("typ_nom_25", "sg13g2_inv_1", tmp_path)["status"] == "passed"


# CLOSING LINES OF A PASSED RUN
def test_closing_lines_passed(kit, tmp_path, monkeypatch, capsys):
    def characterise(setup):
        return dict(record(), cell=setup.cell.name, family=setup.cell.family)
    monkeypatch.setattr(char, "characterise", characterise)
    assert cli.main(["--build", str(tmp_path)] + CHAR) == 0
    assert capsys.readouterr().out.splitlines() == [
        f"wrote {tmp_path / LIBRARY}", f"wrote {tmp_path / 'char' / 'typ_nom_25' / 'sg13g2_inv_1.json'}",
        f"wrote {tmp_path / 'lib' / 'egcarry_typ_nom_25.lib'}"]


# ONE VIEW A BUILD FOLDER
# char --view schematic over an extracted library, record or failed record is refused before any
# run, naming --build; the same view is not.
def extracted(result):
    result["view"] = "extracted"
    return result


@pytest.fixture
def extracted_build(kit, tmp_path):
    place(tmp_path, extracted(record()))
    assert cli.main(["--build", str(tmp_path)] + LIBERTY) == 0
    return tmp_path


@pytest.mark.parametrize("keep_only", ["both", "library", "record", "failed record"])
def test_other_view_refused(extracted_build, capsys, keep_only):
    build = extracted_build
    record_path = build / "char" / "typ_nom_25" / "sg13g2_inv_1.json"
    if keep_only == "library":
        record_path.unlink()
    elif keep_only == "record":
        (build / LIBRARY).unlink()
    elif keep_only == "failed record":
        (build / LIBRARY).unlink()
        record_path.rename(record_path.with_name("sg13g2_inv_1.failed.json"))
    files = sorted(path for path in build.rglob("*") if path.is_file() and path.name != ".lock")
    before = [path.read_bytes() for path in files]
    capsys.readouterr()
    assert cli.main(["--build", str(build)] + CHAR) == 1
    error = capsys.readouterr().err
    assert "holds the extracted view of sg13g2_inv_1 at typ_nom_25, and char would write the schematic " \
           "view over it: give --build another folder to keep both" in error
    assert [path.read_bytes() for path in files] == before
    assert not (build / "run").exists()


def test_same_view_accepted(kit, extracted_build):
    units = [(cell("sg13g2_inv_1"), corner("typ_nom_25", kit))]
    cli.other_views(extracted_build, units, "extracted")
    with pytest.raises(BuildError):
        cli.other_views(extracted_build, units, "schematic")


@pytest.mark.parametrize("text", ["{\"cell\": \"sg13g2_inv_1\"", "[]", "{\"view\": \"layout\"}"])
def test_record_of_unknown_view(kit, tmp_path, text):
    path = tmp_path / "char" / "typ_nom_25" / "sg13g2_inv_1.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    units = [(cell("sg13g2_inv_1"), corner("typ_nom_25", kit))]
    with pytest.raises(RecordError, match="remove it, or give --build another folder"):
        cli.other_views(tmp_path, units, "schematic")


def test_library_of_unknown_view(kit, extracted_build):
    library = extracted_build / LIBRARY
    library.write_text(library.read_text().replace("ngspice runs of the extracted view", "ngspice runs"))
    units = [(cell("sg13g2_inv_1"), corner("typ_nom_25", kit))]
    with pytest.raises(LibertyError, match=str(library)):
        cli.other_views(extracted_build, units, "schematic")


# SWITCHING'S LAST LINES
# A miss and a table that could not be judged each fail, with their own line; both give both.
@pytest.mark.parametrize("missed, unjudged, code, last", [
    (False, False, 0, []),
    (True, False, 1, ["switching: the switching-energy gate missed (5 % or 1 fJ, whichever is larger)"]),
    (False, True, 1, ["switching: the switching-energy gate could not judge every table "
                      "(rows marked cannot judge)"]),
    (True, True, 1, ["switching: the switching-energy gate missed (5 % or 1 fJ, whichever is larger)",
                     "switching: the switching-energy gate could not judge every table "
                     "(rows marked cannot judge)"]),
])
def test_switching_verdict(kit, tmp_path, monkeypatch, capsys, missed, unjudged, code, last):
    def check(*args):
        return ["a report line"], missed, unjudged
    monkeypatch.setattr(switching, "check", check)
    assert cli.main(["--build", str(tmp_path), "switching", "--cells", "sg13g2_inv_1", "--corners",
                     "typ_nom_25", "--view", "schematic", "-j", "1"]) == code
    captured = capsys.readouterr()
    assert captured.out == "a report line\n"
    lines = captured.err.splitlines()
    assert lines[len(lines) - len(last):] == last
    assert lines[-1 - len(last)].startswith("switching: 0 ngspice runs, ")
