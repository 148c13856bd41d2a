import os
import re
import shlex
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

KITS = ("ihp-sg13g2",)

# Shipped headers that define each process's nominal supplies (architecture section 2).
CORE_HEADERS = {
    "typ": "sg13g2_stdcell_typ_1p20V_25C",
    "slow": "sg13g2_stdcell_slow_1p08V_125C",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C",
}
IO_HEADERS = {
    "typ": "sg13g2_io_typ_1p2V_3p3V_25C",
    "slow": "sg13g2_io_slow_1p08V_3p0V_125C",
    "fast": "sg13g2_io_fast_1p32V_3p6V_m40C",
}
MODEL_SECTIONS = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}

VIEWS = ("extracted", "schematic")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Header:
    name: str
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    time_unit: str
    capacitive_load_unit: tuple
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    thresholds: dict
    slew_derate: float
    voltage_map: dict


def _read(path):
    """The text of a shipped Liberty, or KitError naming it."""
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise KitError(f"shipped Liberty missing: {path}")
    except OSError as error:
        raise KitError(f"{path}: cannot be read ({error.strerror or error})")
    except UnicodeDecodeError:
        raise KitError(f"{path}: not UTF-8 text")


def _parsed(text, path):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitError(f"{path} does not parse: {error}")


def _header_text(path):
    text = _read(path)
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    if cut is None:
        raise KitError(f"{path}: no cell group after the header")
    return text[: cut.start()] + "\n}\n"


def _cell_text(path, cell):
    text = _read(path)
    match = re.search(r"^\s*cell\s*\(\s*\"?%s\"?\s*\)\s*\{" % re.escape(cell), text, re.M)
    if match is None:
        raise KitError(f"{path}: no cell {cell}")
    depth = 0
    for index in range(match.end() - 1, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start(): index + 1]
    raise KitError(f"{path}: cell {cell} is not closed")


def _unit(value):
    return str(value).strip('"')


def _text(value):
    return getattr(value, "value", value)


class Kit:
    def __init__(self, name="ihp-sg13g2", root=None):
        if name not in KITS:
            raise KitError(f"unknown kit '{name}': egcarry knows {', '.join(KITS)}")
        pdk_root = root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set")
        self.name = name
        self.root = Path(pdk_root) / name
        if not self.root.is_dir():
            raise KitError(f"kit {name} not found under {pdk_root}")
        self.stdcell = self.root / "libs.ref" / "sg13g2_stdcell"
        self.io = self.root / "libs.ref" / "sg13g2_io"
        self.models = self.root / "libs.tech" / "ngspice" / "models"
        self.spiceinit = self.root / "libs.tech" / "ngspice" / ".spiceinit"
        self.lef = self.stdcell / "lef" / "sg13g2_stdcell.lef"
        self.schematic = self.stdcell / "spice" / "sg13g2_stdcell.spice"

    # SHIPPED LIBERTY
    def core_liberty(self, process):
        return self._liberty(self.stdcell, CORE_HEADERS, process)

    def io_liberty(self, process):
        return self._liberty(self.io, IO_HEADERS, process)

    def _liberty(self, folder, headers, process):
        if process not in headers:
            raise KitError(f"unknown process '{process}': one of {', '.join(headers)}")
        path = folder / "lib" / f"{headers[process]}.lib"
        if not path.is_file():
            raise KitError(f"shipped Liberty missing: {path}")
        return path

    def core_header(self, process):
        return read_header(self.core_liberty(process))

    def io_header(self, process):
        return read_header(self.io_liberty(process))

    def template(self, process, cell):
        """Slew and load index of the cell's first delay table in the shipped Liberty."""
        return read_cell_index(self.core_liberty(process), cell)

    def model_section(self, process):
        return MODEL_SECTIONS[process]

    # LAYOUT
    def area(self, cell):
        return lef_area(self.lef, cell)

    # NETLISTS
    def netlist(self, view, cell, build="build"):
        if view == "extracted":
            path = Path(build) / "extracted" / f"{cell}.spice"
            if not path.is_file():
                raise KitError(f"netlist {path} missing: run 'signoff extract signoff/egcarry.toml "
                               f"--to {shlex.quote(str(path.parent))}' first")
            return path.resolve()
        if view == "schematic":
            return self.schematic
        raise KitError(f"unknown view '{view}': one of {', '.join(VIEWS)}")


@lru_cache(maxsize=None)
def read_header(path):
    path = Path(path)
    library = _parsed(_header_text(path), path)
    # liberty-parser asserts on an attribute that stands twice, so every read stays under this guard.
    try:
        return _header(library, path)
    except (AssertionError, TypeError, ValueError, IndexError) as error:
        raise KitError(f"{path}: header does not read ({error or type(error).__name__})")


def _header(library, path):
    keys = [
        "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    ]
    missing = [key for key in keys + ["nom_voltage", "time_unit", "slew_derate_from_library"]
               if library[key] is None]
    if missing:
        raise KitError(f"{path}: header lacks {', '.join(missing)}")
    voltage_map = {}
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            name, value = attribute.value
            voltage_map[str(name)] = float(value)
    load_unit = library["capacitive_load_unit"]
    return Header(
        name=str(library.args[0]),
        nom_process=float(library["nom_process"]),
        nom_voltage=float(library["nom_voltage"]),
        nom_temperature=float(library["nom_temperature"]),
        time_unit=_unit(library["time_unit"]),
        capacitive_load_unit=(float(load_unit[0]), str(load_unit[1])),
        voltage_unit=_unit(library["voltage_unit"]),
        current_unit=_unit(library["current_unit"]),
        leakage_power_unit=_unit(library["leakage_power_unit"]),
        pulling_resistance_unit=_unit(library["pulling_resistance_unit"]),
        thresholds={key: float(library[key]) for key in keys},
        slew_derate=float(library["slew_derate_from_library"]),
        voltage_map=voltage_map,
    )


@lru_cache(maxsize=None)
def read_cell_index(path, cell):
    group = _parsed("library (x) {\n" + _cell_text(Path(path), cell) + "\n}\n", path)
    # Count the groups here: liberty-parser's get_group asserts on none or two.
    cells = group.get_groups("cell", cell)
    if len(cells) != 1:
        raise KitError(f"{path}: {len(cells)} cells {cell}, one expected")
    try:
        for pin in cells[0].get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for table in timing.groups:
                    if table.group_name == "cell_rise":
                        slews = [float(x) for x in _text(table["index_1"][0]).split(",")]
                        loads = [float(x) for x in _text(table["index_2"][0]).split(",")]
                        return tuple(slews), tuple(loads)
    except (AssertionError, TypeError, ValueError, IndexError) as error:
        raise KitError(f"{path}: cell {cell} has a cell_rise index that does not read "
                       f"({error or type(error).__name__})")
    raise KitError(f"{path}: cell {cell} has no cell_rise table")


@lru_cache(maxsize=None)
def lef_sizes(path):
    sizes = {}
    macro = None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and words[:2] == ["END", macro]:
            macro = None
        elif macro and words[:1] == ["SIZE"]:
            try:
                if len(words) < 4 or words[2] != "BY":
                    raise ValueError
                sizes[macro] = (float(words[1]), float(words[3].rstrip(";")))
            except ValueError:
                raise KitError(f"{path}:{number}: SIZE of MACRO {macro} is not 'SIZE W BY H ;': '{line.strip()}'")
    return sizes


def lef_area(path, cell):
    sizes = lef_sizes(path)
    if cell not in sizes:
        raise KitError(f"{path}: no MACRO {cell} with a SIZE")
    width, height = sizes[cell]
    return round(width * height, 6)
