import os
import re
import shutil
import subprocess
from importlib.metadata import version
from pathlib import Path

import pytest

from egcarry.adders import netlist as generator
from egcarry.adders import wires
from egcarry.adders.verilog import parse
from egcarry.adders.wires import WireError
from egcarry.cells import CELLS

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("EGCARRY_BUILD", ROOT / "build"))
CASES = Path(__file__).parent / "cases" / "adders_wires"
TECH_LEF = CASES / "tech.lef"
CELLS_LEF = CASES / "cells.lef"
TWO_NETS = CASES / "two_nets.v"
TWO_NETS_WIDTH = 6


@pytest.fixture(scope="module")
def made_up():
    return wires.read_technology(TECH_LEF, CELLS_LEF)


def two_nets(technology):
    netlist = parse(TWO_NETS.read_text(), TWO_NETS.name)
    return netlist, wires.model(netlist, technology, TWO_NETS_WIDTH)


def design(*cells):
    """A netlist of module 'made_up' with ports a[0] and co from (instance, cell, pins, output net)."""
    lines = ["module made_up (a, co);", "  input [0:0] a;", "  output co;"]
    lines += [f"  wire {output};" for _, _, _, output in cells if output != "co"]
    for name, cell, pins, output in cells:
        connections = ", ".join(f".{pin}({net})" for pin, net in {**pins, CELLS[cell].output: output}.items())
        lines.append(f"  {cell} {name} ({connections});")
    lines.append("endmodule")
    return parse("\n".join(lines) + "\n", "made_up")


# LAYER FIGURES
# R = RPERSQ / width in ohm per um, C = CPERSQDIST * width + 2 * EDGECAPACITANCE in pF per um,
# times 1000 for fF. Made-up LEF: Metal2 0.08 / 0.25 = 0.32 and 2.0e-5 * 0.25 + 8.0e-5 = 8.5e-5;
# Metal3 0.06 / 0.3 = 0.2 and 1.5e-5 * 0.3 + 1.0e-4 = 1.045e-4.
def test_layer_figures_of_the_made_up_lef(made_up):
    assert made_up.metal2.direction == "VERTICAL" and made_up.metal3.direction == "HORIZONTAL"
    assert made_up.metal2.resistance == pytest.approx(0.32, rel=1e-9)
    assert made_up.metal2.capacitance == pytest.approx(0.085, rel=1e-9)
    assert made_up.metal3.resistance == pytest.approx(0.2, rel=1e-9)
    assert made_up.metal3.capacitance == pytest.approx(0.1045, rel=1e-9)


def test_row_height_is_the_core_site_and_widths_the_macros(made_up):
    assert made_up.row_height == 4.0
    assert made_up.cell_width("sg13g2_inv_1") == 1.5
    assert made_up.cell_width("sg13g2_nand2_2") == 2.5


# The kit's tech LEF: RPERSQ 0.103 on both layers at 0.20 um, so 0.515 ohm per um each; Metal2
# 1.81e-5 * 0.2 + 2 * 4.47e-5 = 9.302e-5 pF per um, Metal3 1.20e-5 * 0.2 + 2 * 4.48e-5 = 9.2e-5.
def test_layer_figures_of_the_kit(kit):
    technology = wires.technology(kit)
    assert technology.metal2.resistance == pytest.approx(0.515, rel=1e-9)
    assert technology.metal3.resistance == pytest.approx(0.515, rel=1e-9)
    assert technology.metal2.capacitance == pytest.approx(0.09302, rel=1e-9)
    assert technology.metal3.capacitance == pytest.approx(0.092, rel=1e-9)
    assert technology.row_height == 3.78


# ONE NET AGAINST A HAND CALCULATION
# inv_0_0_y of two_nets.v: inv_0_0 at bit 0 drives nand_4_1 at bit 4. Stub 1.5 um of Metal3:
# 0.2 * 1.5 = 0.3 ohm, 0.1045 * 1.5 = 0.15675 fF. Trunk 4 pitches of 4 um of Metal2: 0.32 * 16 =
# 5.12 ohm, 0.085 * 16 = 1.36 fF, four segments of 1.28 ohm and 0.34 fF.
def test_net_rc_against_a_hand_calculation(made_up):
    _, model = two_nets(made_up)
    wire = model["inv_0_0_y"]
    assert (wire.low, wire.high, wire.span, wire.segments) == (0, 4, 4, 4)
    assert (wire.stub, wire.trunk) == (1.5, 16.0)

    stub, *trunk = wire.resistors
    assert stub == ("inv_0_0:Y", "inv_0_0_y:1", pytest.approx(0.3, rel=1e-9))
    assert [value for _, _, value in trunk] == pytest.approx([1.28] * 4, rel=1e-9)
    assert wire.resistance == pytest.approx(5.42, rel=1e-9)

    caps = dict(wire.capacitors)
    assert caps == pytest.approx({"inv_0_0:Y": 0.078375, "inv_0_0_y:1": 0.078375 + 0.17,
                                  "inv_0_0_y:2": 0.34, "inv_0_0_y:3": 0.34, "inv_0_0_y:4": 0.34,
                                  "inv_0_0_y:5": 0.17}, rel=1e-9)
    assert wire.capacitance == pytest.approx(1.51675, rel=1e-9)
    assert wire.taps == (("nand_4_1:A", "inv_0_0_y:5"),)


# An input port has no cell: a[0]'s stub takes the widest cell it drives, nand2_2 at 2.5 um,
# 0.2 * 2.5 = 0.5 ohm and 0.1045 * 2.5 = 0.26125 fF.
def test_an_input_port_stub_takes_the_widest_cell_it_drives(made_up):
    _, model = two_nets(made_up)
    wire = model["a[0]"]
    assert wire.driver == "a[0]" and wire.stub == 2.5
    assert wire.resistors[0][2] == pytest.approx(0.5, rel=1e-9)
    assert wire.capacitance == pytest.approx(0.26125 + 1.36, rel=1e-9)
    assert wire.taps == (("inv_0_0:A", "a[0]:1"), ("nand_4_1:B", "a[0]:5"))


# SEGMENTS
# Bits 0 to 3 (3 pitches) take one trunk segment, 0 to 4 four, one row none and the stub alone.
@pytest.mark.parametrize("high, segments", [(3, 1), (4, 4)])
def test_segments_by_span(made_up, high, segments):
    netlist = design(("inv_0_0", "sg13g2_inv_1", {"A": "a[0]"}, "inv_0_0_y"),
                     (f"inv_{high}_1", "sg13g2_inv_1", {"A": "inv_0_0_y"}, "co"))
    wire = wires.model(netlist, made_up, high + 1)["inv_0_0_y"]
    assert wire.span == high and wire.segments == segments
    assert len(wire.resistors) == 1 + segments
    assert sum(value for _, _, value in wire.resistors[1:]) == pytest.approx(0.32 * 4.0 * high, rel=1e-9)
    assert wire.taps == ((f"inv_{high}_1:A", f"inv_0_0_y:{segments + 1}"),)


def test_a_net_in_one_row_keeps_its_stub(made_up):
    _, model = two_nets(made_up)
    wire = model["co"]
    assert (wire.span, wire.segments, wire.trunk) == (0, 0, 0.0)
    assert wire.resistors == (("inv_5_2:Y", "co:1", pytest.approx(0.3, rel=1e-9)),)
    assert wire.capacitance == pytest.approx(0.15675, rel=1e-9)
    assert wire.taps == (("co", "co:1"),)


# A sink halfway between the two trunk nodes of a 2-bit net taps the one farther from the driver,
# with the driver at the low end and at the high end.
def test_a_sink_on_a_tie_taps_the_node_farther_from_the_driver(made_up):
    upward = design(("inv_0_0", "sg13g2_inv_1", {"A": "a[0]"}, "inv_0_0_y"),
                    ("nand_1_1", "sg13g2_nand2_2", {"A": "inv_0_0_y", "B": "inv_0_0_y"}, "nand_1_1_y"),
                    ("nand_2_2", "sg13g2_nand2_2", {"A": "inv_0_0_y", "B": "nand_1_1_y"}, "co"))
    wire = wires.model(upward, made_up, 3)["inv_0_0_y"]
    assert (wire.span, wire.segments) == (2, 1)
    assert wire.resistors[0][:2] == ("inv_0_0:Y", "inv_0_0_y:1")
    assert wire.taps == (("nand_1_1:A", "inv_0_0_y:2"), ("nand_1_1:B", "inv_0_0_y:2"),
                         ("nand_2_2:A", "inv_0_0_y:2"))

    downward = design(("inv_2_0", "sg13g2_inv_1", {"A": "a[0]"}, "inv_2_0_y"),
                      ("nand_1_1", "sg13g2_nand2_2", {"A": "inv_2_0_y", "B": "inv_2_0_y"}, "nand_1_1_y"),
                      ("nand_0_2", "sg13g2_nand2_2", {"A": "inv_2_0_y", "B": "nand_1_1_y"}, "co"))
    wire = wires.model(downward, made_up, 3)["inv_2_0_y"]
    assert (wire.span, wire.segments) == (2, 1)
    assert wire.resistors[0][:2] == ("inv_2_0:Y", "inv_2_0_y:2")
    assert wire.taps == (("nand_1_1:A", "inv_2_0_y:1"), ("nand_1_1:B", "inv_2_0_y:1"),
                         ("nand_0_2:A", "inv_2_0_y:1"))


# A driver halfway between the two nodes lands its stub on the lower one.
def test_a_driver_on_a_tie_lands_on_the_lower_node(made_up):
    netlist = design(("inv_1_0", "sg13g2_inv_1", {"A": "a[0]"}, "inv_1_0_y"),
                     ("nand_0_1", "sg13g2_nand2_2", {"A": "inv_1_0_y", "B": "inv_1_0_y"}, "nand_0_1_y"),
                     ("nand_2_2", "sg13g2_nand2_2", {"A": "inv_1_0_y", "B": "nand_0_1_y"}, "co"))
    wire = wires.model(netlist, made_up, 3)["inv_1_0_y"]
    assert (wire.low, wire.high, wire.segments) == (0, 2, 1)
    assert wire.resistors[0][:2] == ("inv_1_0:Y", "inv_1_0_y:1")
    assert wire.taps == (("nand_0_1:A", "inv_1_0_y:1"), ("nand_0_1:B", "inv_1_0_y:1"),
                         ("nand_2_2:A", "inv_1_0_y:2"))


def test_tied_constants_get_no_wire(made_up):
    netlist = design(("nor_0_0", "sg13g2_a21oi_1", {"A1": "a[0]", "A2": "1'b1", "B1": "a[0]"}, "nor_0_0_y"),
                     ("inv_1_1", "sg13g2_inv_1", {"A": "nor_0_0_y"}, "co"))
    model = wires.model(netlist, made_up, 2)
    assert sorted(model) == ["a[0]", "co", "nor_0_0_y"]
    assert model["a[0]"].sinks == ("nor_0_0:A1", "nor_0_0:B1")
    assert all("1'b" not in node for wire in model.values() for node in wire.nodes + wire.sinks)


# BAD INPUT
METAL2_BLOCK = re.compile(r"LAYER Metal2\n.*?END Metal2\n", re.S)
METAL3_BLOCK = re.compile(r"LAYER Metal3\n.*?END Metal3\n", re.S)


def edited(tmp_path, layer, old, new):
    text = TECH_LEF.read_text()
    block = {"Metal2": METAL2_BLOCK, "Metal3": METAL3_BLOCK}[layer].search(text).group(0)
    assert block.count(old) == 1, old
    path = tmp_path / "tech.lef"
    path.write_text(text.replace(block, block.replace(old, new)))
    return path


@pytest.mark.parametrize("layer, old, new, message", [
    ("Metal3", "  EDGECAPACITANCE 5.0E-05 ;\n", "", "LAYER Metal3 has no EDGECAPACITANCE"),
    ("Metal2", "  RESISTANCE RPERSQ 0.08 ;\n", "", "LAYER Metal2 has no RESISTANCE RPERSQ"),
    ("Metal2", "  WIDTH 0.25 ;\n", "", "LAYER Metal2 has no WIDTH"),
    ("Metal3", "CPERSQDIST 1.5E-05", "CPERSQDIST 1,5E-05", "'1,5E-05' is not a positive number"),
    ("Metal2", "RPERSQ 0.08", "RPERSQ -0.08", "'-0.08' is not a positive number"),
    ("Metal2", "RPERSQ 0.08", "RPERSQ nan", "'nan' is not a positive number"),
    ("Metal3", "WIDTH 0.3", "WIDTH 0", "'0' is not a positive number"),
    ("Metal2", "EDGECAPACITANCE 4.0E-05", "EDGECAPACITANCE 4.0E-05 4.0E-05",
     "is not 'EDGECAPACITANCE NUMBER ;'"),
    ("Metal3", "  RESISTANCE RPERSQ 0.06 ;\n", "  RESISTANCE RPERSQ 0.06 ;\n  RESISTANCE RPERSQ 0.07 ;\n",
     "states RESISTANCE RPERSQ twice"),
    ("Metal2", "DIRECTION VERTICAL", "DIRECTION HORIZONTAL", "LAYER Metal2 is HORIZONTAL"),
    ("Metal3", "DIRECTION HORIZONTAL", "DIRECTION VERTICAL", "LAYER Metal3 is VERTICAL"),
])
def test_a_garbled_or_missing_figure_fails_naming_file_and_layer(tmp_path, layer, old, new, message):
    path = edited(tmp_path, layer, old, new)
    with pytest.raises(WireError, match=re.escape(message)) as error:
        wires.read_technology(path, CELLS_LEF)
    assert str(path) in str(error.value) and layer in str(error.value)


def test_a_missing_layer_or_file_fails(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text(METAL3_BLOCK.sub("", TECH_LEF.read_text()))
    with pytest.raises(WireError, match=f"{re.escape(str(path))}: no LAYER Metal3"):
        wires.read_technology(path, CELLS_LEF)
    with pytest.raises(WireError, match="LEF missing: .*nokit.lef"):
        wires.read_technology(tmp_path / "nokit.lef", CELLS_LEF)


def test_a_stdcell_lef_without_one_core_site_fails(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(CELLS_LEF.read_text().replace("CLASS CORE ;\n  SYMMETRY", "CLASS PAD ;\n  SYMMETRY"))
    with pytest.raises(WireError, match="0 SITEs of CLASS CORE"):
        wires.read_technology(TECH_LEF, path)


def test_a_cell_without_a_size_or_a_bit_fails(made_up):
    netlist = design(("mx_0_0", "sg13g2_mux2_1", {"A0": "a[0]", "A1": "a[0]", "S": "a[0]"}, "mx_0_0_x"),
                     ("inv_1_1", "sg13g2_inv_1", {"A": "mx_0_0_x"}, "co"))
    with pytest.raises(WireError, match="no MACRO sg13g2_mux2_1 with a SIZE"):
        wires.model(netlist, made_up, 2)
    netlist = design(("first", "sg13g2_inv_1", {"A": "a[0]"}, "first_y"),
                     ("inv_1_1", "sg13g2_inv_1", {"A": "first_y"}, "co"))
    with pytest.raises(WireError, match="instance first is not named ROLE_BIT_LEVEL"):
        wires.model(netlist, made_up, 2)
    netlist = design(("inv_3_0", "sg13g2_inv_1", {"A": "a[0]"}, "inv_3_0_y"),
                     ("inv_1_1", "sg13g2_inv_1", {"A": "inv_3_0_y"}, "co"))
    with pytest.raises(WireError, match="instance inv_3_0 lies outside bits 0 to 1"):
        wires.model(netlist, made_up, 2)


# SPEF
def spef_nets(text):
    """net -> (total, [cap values], [(near, far, ohm)], [connections]) of each *D_NET."""
    nets = {}
    for name, total, body in re.findall(r"^\*D_NET (\S+) (\S+)\n(.*?)^\*END$", text, re.S | re.M):
        conn, cap, res = re.match(r"\*CONN\n(.*)\*CAP\n(.*)\*RES\n(.*)", body, re.S).groups()
        caps = [line.split() for line in cap.splitlines()]
        assert all(len(fields) == 3 for fields in caps), cap
        resistors = [(near, far, float(value))
                     for _, near, far, value in (line.split() for line in res.splitlines())]
        nets[name] = (float(total), [float(fields[2]) for fields in caps], resistors, conn.splitlines())
    return nets


def test_spef_follows_the_contract(made_up, tmp_path):
    netlist, model = two_nets(made_up)
    path = wires.write_spef(netlist, model, tmp_path / "two_nets.spef", "two_nets")
    text = path.read_text()
    assert text.splitlines()[:14] == [
        '*SPEF "IEEE 1481-1998"', '*DESIGN "two_nets"', '*DATE ""', '*VENDOR "egcarry"',
        '*PROGRAM "egcarry.adders.wires"', f'*VERSION "{version("egcarry")}"', '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY"]
    assert "*NAME_MAP" not in text
    assert re.search(r"^\*PORTS\na\[0\] I\nco O\n$", text, re.M)

    nets = spef_nets(text)
    assert list(nets) == ["a[0]", "inv_0_0_y", "nand_4_1_y", "co"]
    for name, (total, caps, resistors, conn) in nets.items():
        assert total == pytest.approx(sum(caps), abs=1e-5)
        assert total == pytest.approx(model[name].capacitance, abs=1e-6)
        assert [value for _, _, value in resistors] == pytest.approx(
            [value for _, _, value in model[name].resistors] + [0.0] * len(model[name].taps), abs=1e-6)
    assert nets["inv_0_0_y"][3] == ["*I inv_0_0:Y O", "*I nand_4_1:A I"]
    assert nets["a[0]"][3] == ["*P a[0] I", "*I inv_0_0:A I", "*I nand_4_1:B I"]
    assert nets["co"][3] == ["*I inv_5_2:Y O", "*P co O"]
    assert nets["co"][2][-1] == ("co:1", "co", 0.0)


# OPENSTA
def read_by_opensta(folder, libraries, netlist, spef, design):
    """OpenSTA's output and net -> (wire, pin, total) in fF, after reading the SPEF."""
    assert shutil.which("sta"), "sta not found on PATH"
    script = Path(folder) / "read.tcl"
    script.write_text(f"set design {design}\nset libraries {{{' '.join(str(path) for path in libraries)}}}\n"
                      f"set netlist {netlist}\nset spef {spef}\nsource {CASES / 'net_capacitance.tcl'}\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    caps = {name: tuple(float(value) * 1e15 for value in values)
            for name, *values in re.findall(r"^net (\S+) wire (\S+) pin (\S+) total (\S+)$", text, re.M)}
    return text, caps


def complaints(text):
    """OpenSTA's warnings and errors, and a driver that the SPEF leaves out."""
    found = re.findall(r"^.*\b(?:Warning|Error)\b.*$", text, re.M)
    for kind in ("unannotated", "partially unannotated"):
        match = re.search(rf"^Found (\d+) {kind} drivers\.$", text, re.M)
        if match is None or match.group(1) != "0":
            found.append(f"{kind} drivers: {match.group(1) if match else 'no report'}")
    return found


def assert_read_as_modelled(text, caps, model):
    assert complaints(text) == [], text
    assert set(model) <= set(caps), text
    for name, wire in model.items():
        assert caps[name][0] == pytest.approx(wire.capacitance, rel=1e-5, abs=1e-6), name


# two_nets.v on the made-up Liberty, whose pins are round figures: the total is the model's wire
# plus the pins, co having no pin (no set_load).
def test_spef_read_by_opensta_on_a_made_up_liberty(made_up, tmp_path):
    netlist, model = two_nets(made_up)
    spef = wires.write_spef(netlist, model, tmp_path / "two_nets.spef", "two_nets")
    text, caps = read_by_opensta(tmp_path, [CASES / "made_up.lib"], TWO_NETS, spef, "two_nets")
    assert_read_as_modelled(text, caps, model)
    pins = {"a[0]": 3.0 + 5.0, "inv_0_0_y": 4.0, "nand_4_1_y": 3.0, "co": 0.0}
    for name, pin in pins.items():
        assert caps[name][2] == pytest.approx(model[name].capacitance + pin, rel=1e-5, abs=1e-6), name
    assert caps["inv_0_0_y"][2] == pytest.approx(1.51675 + 4.0, rel=1e-5)


# The check above can fail: a *D_NET whose net is not in the netlist draws OpenSTA's warning and
# leaves its driver unannotated.
def test_a_spef_net_opensta_cannot_find_is_a_complaint(made_up, tmp_path):
    netlist, model = two_nets(made_up)
    text = wires.spef(netlist, model, "two_nets").replace("*D_NET nand_4_1_y", "*D_NET nand_4_9_y")
    spef = tmp_path / "renamed.spef"
    spef.write_text(text)
    output, _ = read_by_opensta(tmp_path, [CASES / "made_up.lib"], TWO_NETS, spef, "two_nets")
    found = complaints(output)
    assert any("Warning" in line and "nand_4_9_y" in line for line in found), output
    assert "unannotated drivers: 1" in found


# THE BUILT LIBRARIES
def built_libraries(cells):
    paths = [BUILD / "lib" / "typ_nom_25" / f"{cell}.lib" for cell in cells]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run 'make char'")
    return paths


@pytest.mark.built
def test_spef_read_by_opensta_on_the_built_library(kit, tmp_path):
    technology = wires.technology(kit)
    netlist, model = two_nets(technology)
    spef = wires.write_spef(netlist, model, tmp_path / "two_nets.spef", "two_nets")
    libraries = built_libraries(["sg13g2_inv_1", "sg13g2_nand2_2"])
    text, caps = read_by_opensta(tmp_path, libraries, TWO_NETS, spef, "two_nets")
    assert_read_as_modelled(text, caps, model)
    for name, wire in model.items():
        assert caps[name][2] == pytest.approx(wire.capacitance + caps[name][1], rel=1e-5), name


@pytest.mark.built
@pytest.mark.parametrize("design", ["kogge_stone", "sparse_tree"])
def test_32_bit_spef_read_by_opensta_on_the_built_libraries(kit, tmp_path, design):
    technology = wires.technology(kit)
    path = generator.write(32, design, tmp_path)
    netlist = parse(path.read_text(), path.name)
    model = wires.model(netlist, technology, 32)
    spef = wires.write_spef(netlist, model, tmp_path / f"{design}.spef", design)
    libraries = built_libraries(sorted({instance.cell for instance in netlist.instances}))
    text, caps = read_by_opensta(tmp_path, libraries, path, spef, design)
    assert_read_as_modelled(text, caps, model)
    assert max(wire.span for wire in model.values()) == 16
