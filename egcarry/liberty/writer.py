import math
import re
from pathlib import Path

from ..cells import cell as cell_of
from ..files import write_whole
from ..kit import VIEWS

TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_ORDER = ("rise_power", "fall_power")


class LibertyError(ValueError):
    pass


# PROVENANCE
# The library's comment names the view and the driver shape of the runs that made it, so that a
# later reader can refuse a library of another view or shape.
EXTRAPOLATED = "; the temperature lies outside the kit's shipped corners, an extrapolation of the models"
SOURCE = re.compile(r"[^\s\";\\]+")
COMMENT = re.compile(r"egcarry: \S+ at corner \S+ \(\S+ V, \S+ C\), ngspice runs of the (?P<view>\S+) view, "
                     r"driver shape (?P<shape>%s)(?:%s)?" % (SOURCE.pattern, re.escape(EXTRAPOLATED)))
LIBRARY_COMMENT = re.compile(r'\A[^{]*\{\s*comment\s*:\s*"(?P<text>[^"]*)"\s*;')


def read_text(path, error=LibertyError):
    """A written library's text, or the error class given naming why it cannot be read."""
    try:
        return Path(path).read_text()
    except OSError as failure:
        raise error(f"{path}: cannot be read ({failure.strerror or failure})")
    except UnicodeDecodeError:
        raise error(f"{path}: not UTF-8 text, not a library egcarry wrote")


def provenance(path):
    """(view, shape) of a written library, from its comment."""
    text = read_text(path)
    found = LIBRARY_COMMENT.match(text)
    if found is None:
        raise LibertyError(f"{path}: no comment at the head of the library, so its view and driver "
                           f"shape are unknown: write it again with 'egcarry liberty'")
    fields = COMMENT.fullmatch(found.group("text"))
    if fields is None or fields.group("view") not in VIEWS:
        raise LibertyError(f"{path}: comment '{found.group('text')}' does not give the view and "
                           f"driver shape: write it again with 'egcarry liberty'")
    return fields.group("view"), fields.group("shape")


def check_provenance(path, view, shape):
    """Refuse a library whose ngspice runs were of another view, or of another driver shape (its
    source file, from the project's root, so that two spellings of one file agree)."""
    written_view, written_shape = provenance(path)
    if written_view != view:
        raise LibertyError(f"{path} holds ngspice runs of the {written_view} view, not of the {view} "
                           f"view asked for")
    if written_shape != shape and Path(written_shape).resolve() != Path(shape).resolve():
        raise LibertyError(f"{path} was made with driver shape {written_shape}, not with {shape}")


# RECORD CHECKS
# Every table must match its index and every figure be finite before a file is written; OpenSTA
# only warns on a table with a row too few. Delay and slew tables take char's rules as well
# (egcarry.char.timing), energy tables do not.
def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _axis(values):
    return (isinstance(values, list) and len(values) >= 2 and all(_finite(v) for v in values)
            and all(b > a for a, b in zip(values, values[1:])))


def timing_fault(table, rows, columns, values):
    """The first value of a delay or slew table that char would refuse: one that is not positive,
    or one that does not rise over its left neighbour along the load axis."""
    for slew, row in zip(rows, values):
        for load, value in zip(columns, row):
            if not value > 0:
                return f"{table} is {value:.6g} ns at slew {slew:g} ns, load {load:g} pF, not positive"
        for (l0, a), (l1, b) in zip(zip(columns, row), zip(columns[1:], row[1:])):
            if not b > a:
                return (f"{table} does not rise with load at slew {slew:g} ns "
                        f"({a:.6g} ns at {l0:g} pF, {b:.6g} ns at {l1:g} pF)")
    return None


def check(result):
    """Raise LibertyError naming the record and the first fault that would make a broken library."""
    where = result.get("record") or f"the char record of {result.get('cell')} at {result.get('corner')}"
    faults = []
    try:
        if result["view"] not in VIEWS:
            faults.append(f"view {result['view']!r} is not one of {', '.join(VIEWS)}")
        source = result["waveform"]["source"]
        if not isinstance(source, str) or not SOURCE.fullmatch(source):
            faults.append(f"waveform source {source!r} is not a file name the comment can hold")
        if not result["arcs"]:
            faults.append("no arc")
        for arc in result["arcs"]:
            name = f"arc {arc['pin']}->{arc['output']}" + (f" when {arc['when']}" if arc["when"] else "")
            rows, columns = arc["index_1"], arc["index_2"]
            if not _axis(rows) or not _axis(columns):
                faults.append(f"{name}: an index does not rise strictly over two or more finite points")
                continue
            for table in TABLE_ORDER + POWER_ORDER:
                values = arc["tables"][table]
                if len(values) != len(rows) or any(len(row) != len(columns) for row in values):
                    shape = f"{len(values)} rows of " + "/".join(sorted({str(len(r)) for r in values}))
                    faults.append(f"{name}: {table} has {shape} values for a "
                                  f"{len(rows)}x{len(columns)} index")
                elif not all(_finite(v) for row in values for v in row):
                    faults.append(f"{name}: {table} holds a value that is not a finite number")
                elif table in TABLE_ORDER:
                    fault = timing_fault(table, rows, columns, values)
                    if fault:
                        faults.append(f"{name}: {fault}")
        for energy in result["pin_energy"]:
            name = f"pin {energy['pin']} when {energy['when']}"
            if not _axis(energy["index_1"]):
                faults.append(f"{name}: the index does not rise strictly over two or more finite points")
                continue
            for table in POWER_ORDER:
                values = energy[table]
                if not isinstance(values, list) or len(values) != len(energy["index_1"]):
                    faults.append(f"{name}: {table} does not match its index of {len(energy['index_1'])}")
                elif not all(_finite(v) for v in values):
                    faults.append(f"{name}: {table} holds a value that is not a finite number")
        for pin in cell_of(result["cell"]).inputs:
            values = result["capacitance"][pin]
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if not _finite(values[key]) or values[key] <= 0:
                    faults.append(f"pin {pin}: {key} {values[key]!r} is not a positive number")
        leakage = result["leakage"]
        states = [state["value"] for state in leakage["states"]] + [leakage["cell_leakage_power"]]
        if not leakage["states"] or not all(_finite(v) for v in states):
            faults.append("leakage holds no state or a value that is not a finite number")
    except (KeyError, TypeError, AttributeError) as error:
        faults.append(f"field {error} missing or of the wrong kind")
    if faults:
        raise LibertyError(f"{where}: " + "; ".join(faults))


def number(value):
    return f"{value:.6g}"


def quoted(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def attribute(self, name, value):
        self.lines.append("  " * self.depth + f"{name} : {value};")

    def complex(self, name, *values):
        self.lines.append("  " * self.depth + f"{name} ({', '.join(str(v) for v in values)});")

    def open(self, name, argument=""):
        self.lines.append("  " * self.depth + f"{name} ({argument}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.lines.append("  " * self.depth + "}")

    def table_1(self, name, template, index_1, values):
        self.open(name, template)
        self.complex("index_1", quoted(index_1))
        self.complex("values", quoted(values))
        self.close()

    def table(self, name, template, index_1, index_2, values):
        self.open(name, template)
        self.complex("index_1", quoted(index_1))
        self.complex("index_2", quoted(index_2))
        pad = "  " * (self.depth + 1)
        rows = [pad + quoted(row) for row in values]
        self.lines.append("  " * self.depth + "values ( \\")
        self.lines.append(", \\\n".join(rows) + " \\")
        self.lines.append("  " * self.depth + ");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


def library_name(cell, corner):
    return f"egcarry_{cell}_{corner}"


def liberty(result, header, area):
    """One NLDM library of one cell at one corner from its characterisation record."""
    if result["status"] != "passed":
        raise LibertyError(f"{result['cell']} at {result['corner']} failed characterisation")
    check(result)
    cell = cell_of(result["cell"])
    corner, vdd, temp = result["corner"], result["vdd"], result["temp"]
    w = Writer()

    # HEADER
    w.open("library", f'"{library_name(cell.name, corner)}"')
    comment = (f"egcarry: {cell.name} at corner {corner} ({vdd:g} V, {temp} C), "
               f"ngspice runs of the {result['view']} view, driver shape {result['waveform']['source']}")
    if result["extrapolated"]:
        comment += EXTRAPOLATED
    w.attribute("comment", f'"{comment}"')
    w.attribute("delay_model", "table_lookup")
    w.attribute("time_unit", f'"{header.time_unit}"')
    w.attribute("voltage_unit", f'"{header.voltage_unit}"')
    w.attribute("current_unit", f'"{header.current_unit}"')
    w.attribute("leakage_power_unit", f'"{header.leakage_power_unit}"')
    w.attribute("pulling_resistance_unit", f'"{header.pulling_resistance_unit}"')
    w.complex("capacitive_load_unit", number(header.capacitive_load_unit[0]),
              header.capacitive_load_unit[1])
    for key, value in sorted(header.thresholds.items()):
        w.attribute(key, number(value))
    w.attribute("slew_derate_from_library", number(header.slew_derate))
    w.attribute("nom_process", number(header.nom_process))
    w.attribute("nom_temperature", number(temp))
    w.attribute("nom_voltage", number(vdd))
    w.complex("voltage_map", "VDD", number(vdd))
    w.complex("voltage_map", "VSS", "0")
    w.open("operating_conditions", f'"{corner}"')
    w.attribute("process", number(header.nom_process))
    w.attribute("temperature", number(temp))
    w.attribute("voltage", number(vdd))
    w.close()
    w.attribute("default_operating_conditions", f'"{corner}"')

    # TEMPLATES
    templates = []
    for number_of_arc, arc in enumerate(result["arcs"]):
        name = f"delay_{number_of_arc}_{len(arc['index_1'])}x{len(arc['index_2'])}"
        templates.append(name)
        w.open("lu_table_template", name)
        w.attribute("variable_1", "input_net_transition")
        w.attribute("variable_2", "total_output_net_capacitance")
        w.complex("index_1", quoted(arc["index_1"]))
        w.complex("index_2", quoted(arc["index_2"]))
        w.close()
    energy_templates = []
    for number_of_arc, arc in enumerate(result["arcs"]):
        name = f"energy_{number_of_arc}_{len(arc['index_1'])}x{len(arc['index_2'])}"
        energy_templates.append(name)
        w.open("power_lut_template", name)
        w.attribute("variable_1", "input_transition_time")
        w.attribute("variable_2", "total_output_net_capacitance")
        w.complex("index_1", quoted(arc["index_1"]))
        w.complex("index_2", quoted(arc["index_2"]))
        w.close()
    pin_templates = []
    for number_of_state, energy in enumerate(result["pin_energy"]):
        name = f"pin_energy_{number_of_state}_{len(energy['index_1'])}"
        pin_templates.append(name)
        w.open("power_lut_template", name)
        w.attribute("variable_1", "input_transition_time")
        w.complex("index_1", quoted(energy["index_1"]))
        w.close()

    # CELL
    w.open("cell", cell.name)
    w.attribute("area", number(area))
    leakage = result["leakage"]
    w.attribute("cell_leakage_power", number(leakage["cell_leakage_power"]))
    for state in leakage["states"]:
        w.open("leakage_power")
        w.attribute("related_pg_pin", "VDD")
        w.attribute("when", f'"{state["when"]}"')
        w.attribute("value", number(state["value"]))
        w.close()
    for pin, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        w.open("pg_pin", pin)
        w.attribute("pg_type", kind)
        w.attribute("voltage_name", pin)
        w.close()

    last_slew = min(arc["index_1"][-1] for arc in result["arcs"])
    last_load = min(arc["index_2"][-1] for arc in result["arcs"])
    for pin in cell.inputs:
        values = result["capacitance"][pin]
        w.open("pin", pin)
        w.attribute("direction", "input")
        w.attribute("related_power_pin", "VDD")
        w.attribute("related_ground_pin", "VSS")
        w.attribute("capacitance", number(values["capacitance"]))
        w.attribute("rise_capacitance", number(values["rise_capacitance"]))
        w.attribute("fall_capacitance", number(values["fall_capacitance"]))
        w.attribute("max_transition", number(last_slew))
        for template, energy in zip(pin_templates, result["pin_energy"]):
            if energy["pin"] != pin:
                continue
            w.open("internal_power")
            w.attribute("when", f'"{energy["when"]}"')
            for name in POWER_ORDER:
                w.table_1(name, template, energy["index_1"], energy[name])
            w.close()
        w.close()

    w.open("pin", cell.output)
    w.attribute("direction", "output")
    w.attribute("function", f'"{cell.function}"')
    w.attribute("related_power_pin", "VDD")
    w.attribute("related_ground_pin", "VSS")
    w.attribute("max_capacitance", number(last_load))
    for template, arc in zip(templates, result["arcs"]):
        w.open("timing")
        w.attribute("related_pin", f'"{arc["pin"]}"')
        w.attribute("timing_sense", arc["timing_sense"])
        w.attribute("timing_type", "combinational")
        if arc["when"]:
            w.attribute("when", f'"{arc["when"]}"')
            w.attribute("sdf_cond", f'"{arc["sdf_cond"]}"')
        for name in TABLE_ORDER:
            w.table(name, template, arc["index_1"], arc["index_2"], arc["tables"][name])
        w.close()
    for template, arc in zip(energy_templates, result["arcs"]):
        w.open("internal_power")
        w.attribute("related_pin", f'"{arc["pin"]}"')
        if arc["when"]:
            w.attribute("when", f'"{arc["when"]}"')
        for name in POWER_ORDER:
            w.table(name, template, arc["index_1"], arc["index_2"], arc["tables"][name])
        w.close()
    w.close()
    w.close()
    w.close()
    return w.text()


def path_of(build, corner, cell, family="core"):
    folder = Path(build) / "lib"
    if family != "core":
        folder = folder / family
    return folder / corner / f"{cell}.lib"


def write(result, header, area, build="build"):
    path = path_of(build, result["corner"], result["cell"], result["family"])
    return write_whole(path, liberty(result, header, area))


def remove(build, corner, cell, family="core"):
    path = path_of(build, corner, cell, family)
    if path.exists():
        path.unlink()
