import re
from pathlib import Path

from liberty.parser import parse_liberty

from ..files import write_whole
from .writer import COMMENT, LibertyError, read_text

# Library-level groups that every per-cell file holds alike, written once.
SHARED_GROUPS = ("operating_conditions",)
HEAD = re.compile(r'^(?P<indent>\s*)(?P<kind>\w+)\s*\((?P<argument>[^()]*)\)\s*\{\s*$')


class CornerLibraryError(LibertyError):
    pass


def path_of(build, corner):
    return Path(build) / "lib" / f"egcarry_{corner}.lib"


def _name(argument):
    return str(argument).strip().strip('"')


def _first_line(error):
    return (str(error).strip().splitlines() or [type(error).__name__])[0]


# TEXT BLOCKS
def _braces(line):
    """Opened minus closed braces on a line, outside quoted text."""
    outside = re.sub(r'"[^"]*"', "", line)
    return outside.count("{") - outside.count("}")


def _blocks(text, path):
    """The library's own items in order, (kind, name, lines): kind 'attribute' and no name for an
    attribute, the group's kind and name for a group."""
    lines = text.splitlines()
    if not lines or HEAD.match(lines[0]) is None or HEAD.match(lines[0]).group("kind") != "library":
        raise CornerLibraryError(f"{path}: the first line does not open a library group")
    items = []
    number = 1
    while number < len(lines):
        line = lines[number]
        if not line.strip():
            number += 1
            continue
        if line.strip() == "}":
            if any(rest.strip() for rest in lines[number + 1:]):
                raise CornerLibraryError(f"{path}: text after the library's closing brace at line "
                                         f"{number + 2}")
            return items
        head = HEAD.match(line)
        if head is None:
            start = number
            while lines[number].rstrip().endswith("\\") and number + 1 < len(lines):
                number += 1
            if any(_braces(item) for item in lines[start:number + 1]):
                raise CornerLibraryError(f"{path}: line {start + 1} opens or closes a group where a "
                                         f"group head or an attribute is expected")
            items.append(("attribute", None, lines[start:number + 1]))
            number += 1
            continue
        start, depth = number, _braces(line)
        while depth > 0:
            number += 1
            if number >= len(lines):
                raise CornerLibraryError(f"{path}: group {head.group('kind')} at line {start + 1} is "
                                         f"never closed")
            depth += _braces(lines[number])
        items.append((head.group("kind"), _name(head.group("argument")), lines[start:number + 1]))
        number += 1
    raise CornerLibraryError(f"{path}: the library group is never closed")


def _renamed(lines, names):
    """The lines with every group head that names a template of the map renamed."""
    out = []
    for line in lines:
        head = HEAD.match(line)
        name = _name(head.group("argument")) if head else None
        if name in names:
            line = f"{head.group('indent')}{head.group('kind')} ({names[name]}) {{"
        out.append(line)
    return out


# ONE PER-CELL FILE
def _read(path):
    text = read_text(path, CornerLibraryError)
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CornerLibraryError(f"{path}: liberty-parser cannot read it ({_first_line(error)})")
    cells = library.get_groups("cell")
    if len(cells) != 1 or _name(cells[0].args[0]) != Path(path).stem:
        found = ", ".join(_name(c.args[0]) for c in cells) or "no cell"
        raise CornerLibraryError(f"{path}: holds {found}, not the one cell {Path(path).stem} of a "
                                 f"per-cell library")
    return text, library


def _header(library, path):
    """The library-level attributes and shared groups, and the comment's part after the cell name."""
    comment = library.get("comment")
    found = COMMENT.fullmatch(_name(comment)) if comment is not None else None
    if found is None:
        raise CornerLibraryError(f"{path}: its comment does not give the corner, view and driver "
                                 f"shape: write it again with 'egcarry liberty'")
    fields = {"comment": [_name(comment).split(" at corner ", 1)[1]]}
    for attribute in library.attributes:
        if attribute.name != "comment":
            value = attribute.value
            if isinstance(value, list):
                value = "(" + ", ".join(str(v) for v in value) + ")"
            fields.setdefault(attribute.name, []).append(str(value))
    for group in library.groups:
        if group.group_name in SHARED_GROUPS:
            fields.setdefault(group.group_name, []).append(" ".join(str(group).split()))
    return {key: "; ".join(values) for key, values in fields.items()}


def _compare(header, first, path, first_path):
    for key in sorted(set(header) | set(first)):
        if header.get(key) != first.get(key):
            raise CornerLibraryError(f"{path}: header {key} is {header.get(key, 'absent')}, but "
                                     f"{first.get(key, 'absent')} in {first_path}; the per-cell "
                                     f"libraries of one corner must share one header")


# THE CORNER LIBRARY
def text_of(corner, paths):
    """One library holding the cell of every per-cell file given, each cell's templates renamed
    with the cell's name so that no two cells share a template name."""
    if not paths:
        raise CornerLibraryError(f"corner {corner}: no per-cell library to combine")
    header, first_path, comment = None, None, None
    head_lines, template_lines, cell_lines, cells = [], [], [], []
    for path in paths:
        text, library = _read(path)
        fields = _header(library, path)
        if header is None:
            header, first_path, comment = fields, path, _name(library.get("comment"))
        else:
            _compare(fields, header, path, first_path)
        cell = Path(path).stem
        cells.append(cell)
        items = _blocks(text, path)
        names = {}
        for kind, name, lines in items:
            if kind in ("attribute", "cell") or kind in SHARED_GROUPS:
                continue
            if not name:
                raise CornerLibraryError(f"{path}: library-level group {kind} has no name to give "
                                         f"a cell's prefix")
            names[name] = f"{cell}__{name}"
        for kind, name, lines in items:
            if kind == "cell":
                cell_lines += _renamed(lines, names)
            elif kind == "attribute" or kind in SHARED_GROUPS:
                if path == first_path:
                    head_lines += lines
            else:
                template_lines += _renamed(lines, names)

    # HEADER
    comment = f"egcarry: {','.join(cells)} at corner " + comment.split(" at corner ", 1)[1]
    head_lines = [f'  comment : "{comment}";' if line.strip().startswith("comment ") else line
                  for line in head_lines]
    lines = [f'library ("egcarry_{corner}") {{', *head_lines, *template_lines, *cell_lines, "}"]
    text = "\n".join(lines) + "\n"
    _check(text, corner, cells)
    return text


def _check(text, corner, cells):
    """Refuse a combined text that liberty-parser cannot read, that lacks a cell, that names a
    template twice or whose tables name a template it does not hold."""
    where = f"the combined library of corner {corner}"
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CornerLibraryError(f"{where} does not parse ({_first_line(error)})")
    found = [_name(c.args[0]) for c in library.get_groups("cell")]
    if sorted(found) != sorted(cells):
        raise CornerLibraryError(f"{where} holds cells {', '.join(found)}, not {', '.join(cells)}")
    templates = [_name(g.args[0]) for g in library.groups
                 if g.group_name not in ("cell", *SHARED_GROUPS)]
    twice = sorted({name for name in templates if templates.count(name) > 1})
    if twice:
        raise CornerLibraryError(f"{where} names template {', '.join(twice)} more than once")

    def tables(group):
        for inner in group.groups:
            if "values" in inner and inner.args:
                yield inner
            yield from tables(inner)

    for cell in library.get_groups("cell"):
        for table in tables(cell):
            if _name(table.args[0]) not in templates:
                raise CornerLibraryError(f"{where}: {table.group_name} of {_name(cell.args[0])} names "
                                         f"template {_name(table.args[0])}, which it does not hold")


def per_cell(build, corner):
    """The per-cell libraries written at the corner."""
    folder = Path(build) / "lib" / corner
    if not folder.is_dir():
        return []
    return sorted(path for path in folder.glob("*.lib") if not path.name.startswith("."))


def write(build, corner):
    """build/lib/egcarry_CORNER.lib from every per-cell library written at the corner."""
    paths = per_cell(build, corner)
    if not paths:
        raise CornerLibraryError(f"corner {corner}: no per-cell library in {Path(build) / 'lib' / corner}: "
                                 f"run 'egcarry char' or 'egcarry liberty' at {corner}")
    return write_whole(path_of(build, corner), text_of(corner, paths))


def refresh(build, corner):
    """write(), or at a corner with no per-cell library left, remove the combined file of an
    earlier command: the path written, or None."""
    if not per_cell(build, corner):
        path_of(build, corner).unlink(missing_ok=True)
        return None
    return write(build, corner)
