import datetime
import subprocess


class IdentityError(Exception):
    pass


# RUN IDENTITY
# Every figure in a committed report names the command, commit and date of the run that made it.
def git(folder, *words):
    done = subprocess.run(["git", "-C", str(folder), *words], capture_output=True, text=True)
    if done.returncode != 0:
        raise IdentityError(f"git {' '.join(words)} in {folder} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def commit_of(folder):
    commit = git(folder, "rev-parse", "--short", "HEAD")
    if git(folder, "status", "--porcelain"):
        commit += " (with uncommitted changes in the working tree)"
    return commit


def identity(folder, script, argv):
    """Command, commit and date of a report script's run."""
    command = " ".join(["python", script, *argv])
    return command, commit_of(folder), datetime.date.today().isoformat()


# MARKDOWN
def percent(value):
    return f"{100 * value:+.1f} %"


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(x) for x in row) + " |" for row in rows]
    return lines
