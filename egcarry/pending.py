from pathlib import Path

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
