import subprocess
import sys

import pytest

from egcarry.pending import PendingError, accuracy_rows, read

OPEN_ROWS = """\
# open items
egcarry:liberty:sg13g2_buf_8/typ_nom_25/present    not built yet: sg13g2_buf_8 comes later
plan:effort                                        not built yet: logical effort g and p
"""


def pending_file(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


# ACCURACY ROWS
@pytest.mark.parametrize("row", [
    "egcarry:arcs:sg13g2_inv_1/typ_nom_25/cell_rise    misses by 6 % at one unseen point",
    "egcarry:reference:typ_nom_25/median               median 12 % against the kit",
    "gate:energy/typ_nom_25                            switching energy 7 % off",
])
def test_accuracy_row_found(tmp_path, row):
    rows = read(pending_file(tmp_path, OPEN_ROWS + row + "\n"))
    assert len(rows) == 3
    assert [key for key, _ in accuracy_rows(rows)] == [row.split()[0]]


def test_open_rows_not_accuracy(tmp_path):
    rows = read(pending_file(tmp_path, OPEN_ROWS))
    assert [key for key, _ in rows] == [
        "egcarry:liberty:sg13g2_buf_8/typ_nom_25/present", "plan:effort"]
    assert accuracy_rows(rows) == []


# BAD FILES
@pytest.mark.parametrize("row", [
    "egcarry:arcs:sg13g2_inv_1/typ_nom_25/cell_rise",          # no reason
    "egcarry:arcs:sg13g2_inv_1/typ_nom_25/cell_rise   ",
    "effort    not built yet",                                  # key with no NAME:CHECK
])
def test_bad_row(tmp_path, row):
    with pytest.raises(PendingError):
        read(pending_file(tmp_path, OPEN_ROWS + row + "\n"))


def test_missing_file(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read(tmp_path / "pending")


def test_folder(tmp_path):
    (tmp_path / "pending").mkdir()
    with pytest.raises(PendingError, match=f"{tmp_path}/pending is a folder, not a pending list"):
        read(tmp_path / "pending")


# A Latin-1 byte on the fourth line.
def test_not_utf8(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(OPEN_ROWS.encode() + "plan:caf\xe9    not built yet\n".encode("latin-1"))
    with pytest.raises(PendingError, match=f"{path}:4: not UTF-8 text \\(byte 0xe9\\)"):
        read(path)


# THE COMMAND (design review, finding 11)
def pending_command(path):
    return subprocess.run([sys.executable, "-m", "egcarry", "pending", str(path)],
                          capture_output=True, text=True)


def test_command_fails_on_accuracy_row(tmp_path):
    path = pending_file(tmp_path, OPEN_ROWS + "gate:paths/slow_0.6_-55   sparse tree 12 % over its deck\n")
    done = pending_command(path)
    assert done.returncode == 1
    assert "gate:paths/slow_0.6_-55" in done.stderr


def test_command_passes_open_rows(tmp_path):
    done = pending_command(pending_file(tmp_path, OPEN_ROWS))
    assert done.returncode == 0, done.stderr


def test_command_fails_on_missing_file(tmp_path):
    assert pending_command(tmp_path / "pending").returncode == 1


def test_command_fails_on_folder_or_bytes(tmp_path):
    done = pending_command(tmp_path)
    assert done.returncode == 1 and "is a folder" in done.stderr
    path = tmp_path / "pending"
    path.write_bytes(b"plan:effort  \xff\n")
    done = pending_command(path)
    assert done.returncode == 1 and f"{path}:1: not UTF-8 text" in done.stderr
    assert "Traceback" not in done.stderr
