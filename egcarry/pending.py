import re
from dataclasses import dataclass
from pathlib import Path

from .corners import NAME as CORNER_NAME

# Rows under these keys would let a missed accuracy gate pass as an open item (design review,
# finding 11): signoff's own accuracy checks, and the project's gates, which stand under NAME 'gate'.
ACCURACY_CHECKS = ("arcs", "reference")
PROJECT_GATES = "gate"


class PendingError(ValueError):
    pass


def read(path):
    path = Path(path)
    if path.is_dir():
        raise PendingError(f"{path} is a folder, not a pending list")
    try:
        content = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PendingError(f"{path} missing")
    except OSError as error:
        raise PendingError(f"{path}: cannot be read ({error.strerror or error})")
    except UnicodeDecodeError as error:
        line = error.object[:error.start].count(b"\n") + 1
        raise PendingError(f"{path}:{line}: not UTF-8 text (byte {error.object[error.start]:#04x})")
    rows = []
    for number, line in enumerate(content.splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or ":" not in parts[0]:
            raise PendingError(f"{path}:{number}: a row is KEY REASON, KEY as NAME:CHECK[:ITEM]: '{text}'")
        rows.append((parts[0], parts[1]))
    return rows


def accuracy_rows(rows):
    found = []
    for key, reason in rows:
        name, check = key.split(":")[:2]
        if check in ACCURACY_CHECKS or name == PROJECT_GATES:
            found.append((key, reason))
    return found


# ROWS THAT CARRY A MEASURED FIGURE
# A project row for an item past its bound names each corner where it is past, with its figure in
# percent to one decimal or finer. No row may name a corner where its item is within the bound.
FIGURE = re.compile(r"([0-9]+(?:\.[0-9]+)?)\s*%")


def figure_given(reason, error):
    """The reason states the error in percent to one decimal or finer."""
    return any(abs(float(number) - 100 * abs(error)) <= 0.05 + 1e-9 for number in FIGURE.findall(reason))


def corners_named(reason):
    return {match.group(0) for match in re.finditer(rf"(?<![\w.-]){CORNER_NAME.pattern}(?![\w.])", reason)}


@dataclass(frozen=True)
class Item:
    """One measured figure that a row may have to carry."""
    key: str
    corner: str
    error: float
    over: bool                # past its bound
    what: str                 # the item, with {} where its figure goes
    within: str               # the bound, as the message gives it
    figure: str               # the error as the message gives it


def check_items(items, pending, owned, forms, form):
    """What the rows of pending that owned(key) claims miss or hold wrongly for the items. forms are
    the keys' patterns, form their description."""
    found = {}
    for item in items:
        found.setdefault(item.key, {})[item.corner] = item
    listed = {}
    problems = []
    for key, reason in pending:
        if not owned(key):
            continue
        if not any(pattern.fullmatch(key) for pattern in forms):
            problems.append(f"pending row '{key}' is not {form}")
        elif key not in found:
            problems.append(f"pending row '{key}' names nothing that was run")
        elif key in listed:
            problems.append(f"pending row '{key}' stands twice")
        elif not corners_named(reason):
            problems.append(f"pending row '{key}' names no corner")
        listed.setdefault(key, reason)
    for key, by_corner in sorted(found.items()):
        reason = listed.get(key)
        for corner, item in sorted(by_corner.items()):
            named = reason is not None and corner in corners_named(reason)
            if item.over and reason is None:
                problems.append(item.what.format(item.figure) + f" and has no pending row {key}")
            elif item.over and not (named and figure_given(reason, item.error)):
                problems.append(f"pending row {key} does not give the {item.figure} at {corner}")
            elif not item.over and named:
                problems.append(f"pending row {key} names {corner}, where it is within {item.within} "
                                f"({item.figure})")
    return problems
