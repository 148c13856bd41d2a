import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

EDGES = ("rise", "fall")


class WaveformError(ValueError):
    pass


@dataclass(frozen=True)
class Shape:
    """A rising input edge: (time, share of the swing) points, share running from 0 to 1."""
    points: tuple
    source: str
    configuration: str = ""
    corners: tuple = ()


# CONFIGURATIONS
# Each corner takes the driver shape of the one configuration that judges it. CI runs the first,
# the second judges the edge corner, and reports/grid_shapes.py writes those of the other grid
# corners to GRID_FOLDER.
CONFIGURATIONS = ("signoff/egcarry.toml", "signoff/egcarry_edges.toml")
GRID_FOLDER = "signoff/grid"


def configurations():
    return [*CONFIGURATIONS, *sorted(str(path) for path in Path(GRID_FOLDER).glob("egcarry_grid_*.toml"))]


def judging(names, configuration=None):
    """Each corner name's shape, from the one configuration given, or else from the one of the
    project's configurations that judges it."""
    paths = [configuration] if configuration is not None else configurations()
    shapes = [read(path) for path in paths]
    found = {}
    for name in names:
        judges = [shape for shape in shapes if name in shape.corners]
        if not judges:
            raise WaveformError(f"no configuration judges corner {name} (of {', '.join(paths)}): its "
                                "driver shape is unknown; give --waveform the configuration that "
                                "holds it")
        if len(judges) > 1:
            raise WaveformError(f"corner {name} is judged by {' and '.join(s.configuration for s in judges)}: "
                                "its driver shape is not one")
        found[name] = judges[0]
    return found


# READING A CONFIGURATION
def read(path):
    """The one [models] waveform of a signoff configuration and the files it includes, with the
    names of the corners that the configuration judges."""
    documents = _documents(Path(path), set())
    found = [(source, data["models"]["waveform"]) for source, data in documents
             if "waveform" in data.get("models", {})]
    if not found:
        raise WaveformError(f"{path}: no [models] waveform in the configuration or its includes")
    if len(found) > 1:
        raise WaveformError(
            f"{path}: [models] waveform declared in " + " and ".join(str(f) for f, _ in found))
    corners = []
    for source, data in documents:
        table = data.get("corner", [])
        if not isinstance(table, list) or not all(isinstance(c, dict) and isinstance(c.get("name"), str)
                                                  for c in table):
            raise WaveformError(f"{source}: a [[corner]] without a name")
        corners += [c["name"] for c in table]
    source, table = found[0]
    return Shape(points=check(table, source), source=str(source), configuration=str(path),
                 corners=tuple(corners))


def _documents(path, seen):
    """The configuration and, in order, every file it includes."""
    key = path.resolve()
    if key in seen:
        raise WaveformError(f"{path} is included twice")
    seen.add(key)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror or error})")
    except tomllib.TOMLDecodeError as error:
        raise WaveformError(f"{path}: not TOML ({error})")

    if not isinstance(data.get("models", {}), dict):
        raise WaveformError(f"{path}: models is not a table")
    documents = [(path, data)]

    # Include paths are relative to the project's root, the current directory.
    include = data.get("include", [])
    if isinstance(include, str):
        include = [include]
    if not isinstance(include, list) or not all(isinstance(i, str) for i in include):
        raise WaveformError(f"{path}: include is neither a path nor a list of paths")
    for name in include:
        documents += _documents(Path(name), seen)
    return documents


# LIMITS OF A SHAPE
# The decks stretch the shape's 20-80 % span to the slew, and their window and time step follow
# the slew. A shape many spans long makes a window of millions of steps, and a segment far shorter
# than the span puts breakpoints well inside one step. Both are refused as ratios to the span.
SPAN = (0.2, 0.8)
LONGEST = 20          # the whole shape, in spans
SHORTEST = 0.01       # a segment, in spans


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check(table, source):
    """The table as a tuple of (time, share) floats, or an error naming the source."""
    if not isinstance(table, (list, tuple)) or len(table) < 2:
        raise WaveformError(f"{source}: waveform needs at least 2 points of [time, share]")
    points = []
    for index, point in enumerate(table):
        if not isinstance(point, (list, tuple)) or len(point) != 2 or not all(map(_number, point)):
            raise WaveformError(f"{source}: waveform point {index} is not two numbers: {point!r}")
        points.append((float(point[0]), float(point[1])))
    for index, ((t0, s0), (t1, s1)) in enumerate(zip(points, points[1:]), start=1):
        if t1 <= t0:
            raise WaveformError(f"{source}: waveform time does not rise at point {index} ({t0:g}, {t1:g})")
        if s1 < s0:
            raise WaveformError(f"{source}: waveform share falls at point {index} ({s0:g}, {s1:g})")
    if points[0][1] != 0:
        raise WaveformError(f"{source}: waveform starts at share {points[0][1]:g}, not 0")
    if points[-1][1] != 1:
        raise WaveformError(f"{source}: waveform ends at share {points[-1][1]:g}, not 1")

    # SPAN LIMITS
    low, high = SPAN
    span = crossing(points, high) - crossing(points, low)
    length = points[-1][0] - points[0][0]
    if length > LONGEST * span:
        raise WaveformError(
            f"{source}: waveform lasts {length / span:.8g} times its {100 * low:g}-{100 * high:g} % "
            f"span ({length:g} against {span:g}), more than {LONGEST}: its steepest part would make "
            "the decks' time step absurd")
    for index, ((t0, _), (t1, _)) in enumerate(zip(points, points[1:]), start=1):
        if t1 - t0 < SHORTEST * span:
            raise WaveformError(
                f"{source}: waveform segment before point {index} lasts {(t1 - t0) / span:.8g} of its "
                f"{100 * low:g}-{100 * high:g} % span ({t1 - t0:g} against {span:g}), less than "
                f"{SHORTEST:g}: its breakpoints would lie well inside one time step of the decks")
    return tuple(points)


# STRETCHING TO A SLEW
def crossing(points, share):
    """First time at which the table reaches a share above 0, by linear interpolation."""
    for (t0, s0), (t1, s1) in zip(points, points[1:]):
        if s1 >= share:
            return t0 + (share - s0) / (s1 - s0) * (t1 - t0)
    raise WaveformError(f"waveform never reaches share {share:g}")


def _shares(edge, header):
    """Shares of the table at which an input of that edge crosses the header's slew thresholds."""
    if edge not in EDGES:
        raise WaveformError(f"edge '{edge}' is not one of {', '.join(EDGES)}")
    lower = header.thresholds[f"slew_lower_threshold_pct_{edge}"] / 100
    upper = header.thresholds[f"slew_upper_threshold_pct_{edge}"] / 100
    if not 0 < lower < upper < 1:
        raise WaveformError(
            f"header {header.name}: slew thresholds {100 * lower:g} and {100 * upper:g} % of {edge} "
            "do not lie in order inside the swing")
    # A falling input is the mirror, so its voltage share v = 1 - share.
    return (lower, upper) if edge == "rise" else (1 - upper, 1 - lower)


def stretch(shape, slew_ns, edge, header):
    """Time (s) of each point from the first, for an input whose slew is slew_ns."""
    if not (_number(slew_ns) and slew_ns > 0):
        raise WaveformError(f"slew {slew_ns!r} ns is not a positive number")
    first, second = (crossing(shape.points, s) for s in _shares(edge, header))
    scale = slew_ns * 1e-9 * header.slew_derate / (second - first)
    start = shape.points[0][0]
    return tuple((t - start) * scale for t, _ in shape.points)


def duration(shape, slew_ns, edge, header):
    """Time (s) from the first point to the last for an input of that slew."""
    return stretch(shape, slew_ns, edge, header)[-1]


def pwl(shape, slew_ns, edge, header, vdd, start):
    """(time s, volts) of an input edge from start. A rise goes 0 to vdd along the shape, a fall
    vdd to 0 along its mirror."""
    times = stretch(shape, slew_ns, edge, header)
    if edge == "rise":
        return [(start + t, vdd * s) for t, (_, s) in zip(times, shape.points)]
    return [(start + t, vdd * (1 - s)) for t, (_, s) in zip(times, shape.points)]
