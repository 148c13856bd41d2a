from pathlib import Path

import pytest
from distributed import LocalCluster

from egcarry import char, cli, waveform
from egcarry.cells import cell
from egcarry.char import leakage
from egcarry.corners import corner
from egcarry.spice.run import ClusterRunner, RunError, check_address

ROOT = Path(__file__).resolve().parent.parent


# A LOCAL CLUSTER
# Two workers of one thread each, in this process, with no dashboard.
@pytest.fixture(scope="module")
def cluster():
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=False, dashboard_address=None) as local:
        yield local


@pytest.fixture
def runner(kit, cluster):
    runner = ClusterRunner(kit, cluster.scheduler_address)
    yield runner
    runner.close()


def setup_of(kit, runner, name, tmp_path):
    shape = waveform.read(ROOT / "signoff" / "egcarry.toml")
    return char.setup_for(kit, corner("typ_nom_25", kit), "schematic", cell(name), runner, shape,
                          build=tmp_path)


# TWO UNITS
# The leakage decks of inv_1 and nand2_2 at typ_nom_25, schematic view, run on the cluster and
# come back as the local runner gives them: every state, at the corner's temperature and supply.
def test_two_units(kit, runner, tmp_path):
    assert runner.jobs == 2
    jobs = [(name, leakage.submit(setup_of(kit, runner, name, tmp_path)))
            for name in ("sg13g2_inv_1", "sg13g2_nand2_2")]
    for name, job in jobs:
        values, decks = leakage.collect(setup_of(kit, runner, name, tmp_path), job)
        assert len(values["states"]) == (2 if name == "sg13g2_inv_1" else 4)
        assert all(state["value"] > 0 for state in values["states"])
    assert runner.count == 2


# ONE UNIT FAILS
# A deck that ngspice cannot read fails its own unit by name; the other still comes back.
def test_failed_unit_named(kit, runner, tmp_path):
    good = leakage.submit(setup_of(kit, runner, "sg13g2_inv_1", tmp_path))
    bad = runner.submit("broken_deck", "* a deck with an unknown line\nXNONE a b nosuchcell\n.end\n")
    with pytest.raises(RunError, match="broken_deck"):
        bad.result()
    values, _ = leakage.collect(setup_of(kit, runner, "sg13g2_inv_1", tmp_path), good)
    assert len(values["states"]) == 2


# NO SCHEDULER
def test_no_scheduler(kit):
    with pytest.raises(RunError, match="no dask.distributed scheduler answers at tcp://127.0.0.1:9"):
        ClusterRunner(kit, "tcp://127.0.0.1:9", timeout="2s")


# THE COMMAND LINE
# switching through the cluster reads the library before it starts a unit, so a missing one
# fails by name.
def test_command_with_scheduler(kit, cluster, tmp_path, capsys):
    code = cli.main(["--build", str(tmp_path), "switching", "--cells", "sg13g2_inv_1",
                     "--corners", "typ_nom_25", "--view", "schematic",
                     "--scheduler", cluster.scheduler_address])
    captured = capsys.readouterr()
    assert code == 1
    assert "cannot judge" in captured.out and "sg13g2_inv_1.lib missing" in captured.out


# A BAD ADDRESS
# Refused by name before any client is made, as is a watchdog of no time.
@pytest.mark.parametrize("address", ["not an address", "127.0.0.1", "localhost:", "tcp://", "host:0",
                                     "host:65536", "inproc://", ""])
def test_bad_address(kit, address):
    with pytest.raises(RunError, match=f"--scheduler {address}: not the address of a dask.distributed scheduler"):
        ClusterRunner(kit, address, timeout="2s")


@pytest.mark.parametrize("address", ["host:1", "host:65535", "tcp://10.0.0.5:8786", "tls://[::1]:8786",
                                     "inproc://192.0.2.2/25393/1"])
def test_good_address(address):
    assert check_address(address) == address


def test_cluster_watchdog_refused(kit, cluster):
    with pytest.raises(RunError, match="watchdog 0"):
        ClusterRunner(kit, cluster.scheduler_address, watchdog=0)
