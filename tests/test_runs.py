import subprocess

import pytest

from egcarry.runs import IdentityError, commit_of, identity, percent, table


# RUN IDENTITY
def git(folder, *words):
    subprocess.run(["git", "-C", str(folder), *words], check=True, capture_output=True)


def test_commit_clean_then_changed(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("a\n")
    git(tmp_path, "add", "a.txt")
    git(tmp_path, "-c", "user.name=egcarry", "-c", "user.email=egcarry@localhost", "commit", "-q", "-m", "a")
    clean = commit_of(tmp_path)
    assert len(clean) >= 7 and " " not in clean
    (tmp_path / "a.txt").write_text("b\n")
    assert commit_of(tmp_path) == clean + " (with uncommitted changes in the working tree)"
    command, commit, date = identity(tmp_path, "reports/x.py", ["--label", "y"])
    assert command == "python reports/x.py --label y" and commit.startswith(clean)


def test_not_a_repository(tmp_path):
    with pytest.raises(IdentityError, match="rev-parse"):
        commit_of(tmp_path)


# MARKDOWN
def test_table_and_percent():
    assert table(("a", "b"), [(1, "x")]) == ["| a | b |", "|---|---|", "| 1 | x |"]
    assert percent(0.1234) == "+12.3 %" and percent(-0.05) == "-5.0 %"
