import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from egcarry import cli
from egcarry.files import BuildLock, write_whole
from egcarry.spice.run import RunError, Runner, usable_cores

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


@pytest.mark.parametrize("value", ["0", "-1", "two", ""])
def test_bad_jobs(tmp_path, capsys, value):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--build", str(tmp_path), "char", "--cells", "sg13g2_inv_1", "-j", value])
    assert stop.value.code == 2
    assert "argument -j/--jobs" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_jobs_follow_affinity(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 3})
    assert usable_cores() == 2
    args = cli.parser().parse_args(["char", "--cells", "sg13g2_inv_1"])
    assert args.jobs == 2


@pytest.mark.parametrize("value", [0, -1])
def test_runner_refuses_jobs(kit, tmp_path, value):
    with pytest.raises(RunError, match="must be 1 or more"):
        Runner(kit, jobs=value, build=tmp_path)


# A HUNG NGSPICE
# The stand-in records its own process number and a child's, then never returns.
HUNG = """#!/bin/sh
sleep 1000 &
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
    return pids


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    # A zombie still answers; it has ended but not been reaped.
    status = Path(f"/proc/{pid}/stat")
    return status.exists() and status.read_text().split(") ")[1][0] != "Z"


def recorded(pids):
    return [int(line) for line in pids.read_text().split()] if pids.exists() else []


def test_watchdog_fails_hung_run(kit, tmp_path, hung):
    runner = Runner(kit, jobs=1, build=tmp_path / "build", watchdog=2)
    try:
        with pytest.raises(RunError, match="did not return within the watchdog's 2 s"):
            runner.run("hung", "* a deck the stand-in never reads\n")
    finally:
        runner.close()
    assert len(recorded(hung)) == 2
    assert not any(alive(pid) for pid in recorded(hung))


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
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True)
    wait_for(hung, 4)
    process.send_signal(number)
    out, err = process.communicate(timeout=60)
    assert process.returncode == 130, err
    assert "stopped; no run was started and no file written after the stop" in err

    # No run outlives char, none starts after the stop, and the good files stay as they were.
    time.sleep(0.5)
    assert not any(alive(pid) for pid in recorded(hung))
    assert len(recorded(hung)) == 4
    assert library.read_bytes() == before
    assert record_path.read_bytes() == record_before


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
                     "--corners", "typ_nom_25,slow_0.6_-55", "--view", "schematic"])
    assert code == 1
    error = capsys.readouterr().err
    assert "signoff/egcarry.toml judges no corner slow_0.6_-55 (its corners: typ_nom_25, " in error
    assert not any(tmp_path.iterdir())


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
