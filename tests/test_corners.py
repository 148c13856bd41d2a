import re
from types import SimpleNamespace

import pytest

from egcarry.corners import Corner, CornerError, corner, corners, grid, nominals


# NAMES
@pytest.mark.parametrize("name, process, factor, temp", [
    ("typ_nom_25", "typ", "nom", 25),
    ("slow_0.6_-55", "slow", "0.6", -55),
    ("fast_0.8_-40", "fast", "0.8", -40),
    ("slow_nom_125", "slow", "nom", 125),
])
def test_valid_name(kit, name, process, factor, temp):
    k = corner(name, kit)
    assert (k.name, k.process, k.factor, k.temp) == (name, process, factor, temp)


# One step past each end of the temperature and supply grid.
@pytest.mark.parametrize("name", [
    "typ_nom_126", "typ_nom_124", "typ_nom_-56", "typ_nom_-54", "typ_0.5_25", "typ_0.7_25",
    "typ_0.9_25", "typ_1.0_25",
])
def test_name_outside_grid(kit, name):
    with pytest.raises(CornerError):
        corner(name, kit)


@pytest.mark.parametrize("name", [
    "", "typ", "typ_nom", "typ-nom-25", "typ_nom_25C", "typ_nom_25_", "_nom_25", "typ__25",
    "typ_nom_--55", "TYP_nom_25", "typ nom 25", "typ_nom_ 25",
    "typ_nom_025", "typ_nom_25\n",
])
def test_garbled_name(kit, name):
    try:
        corner(name, kit)
    except CornerError:
        return
    raise AssertionError(f"corner {name!r} parsed")


def test_empty_list(kit):
    with pytest.raises(CornerError):
        corners("", kit)


# EXTRAPOLATION
# The kit ships corners from -40 C to 125 C.
@pytest.mark.parametrize("name, extrapolated", [
    ("slow_0.6_-55", True),
    ("typ_nom_-55", True),
    ("fast_nom_-40", False),
    ("slow_nom_-40", False),
    ("typ_nom_25", False),
    ("slow_nom_125", False),
])
def test_extrapolated(kit, name, extrapolated):
    assert corner(name, kit).extrapolated is extrapolated


# SUPPLIES
# Nominals of the shipped headers times the factor, rounded to 1 mV (architecture section 2).
# The core nominals are 1.20, 1.08 and 1.32 V (typ, slow, fast), the pads' I/O side 3.3, 3.0
# and 3.6 V.
def test_supplies_per_family(kit):
    k = corner("typ_0.6_25", kit)
    assert k.supplies == {
        "core": {"VDD": 0.72},                    # 1.20 x 0.6
        "io": {"VDD": 0.72, "IOVDD": 1.98},       # 1.20 x 0.6, 3.3 x 0.6
        "hv": {"VDD": 1.98},                      # the I/O nominal, 3.3 x 0.6
    }
    assert k.vdd("core") == 0.72
    assert k.vdd("io") == 0.72
    assert k.vdd("hv") == 1.98


def test_supply_at_edge_corner(kit):
    k = corner("slow_0.6_-55", kit)
    assert k.vdd() == 0.648                       # 1.08 x 0.6
    assert k.supplies["io"]["IOVDD"] == 1.8       # 3.0 x 0.6


@pytest.mark.parametrize("name, vdd", [
    ("typ_nom_25", 1.2), ("typ_0.8_25", 0.96), ("typ_0.6_25", 0.72),
    ("slow_nom_25", 1.08), ("slow_0.8_25", 0.864), ("slow_0.6_25", 0.648),
    ("fast_nom_25", 1.32), ("fast_0.8_25", 1.056), ("fast_0.6_25", 0.792),
])
def test_core_supply(kit, name, vdd):
    assert corner(name, kit).vdd() == vdd


# SHIPPED HEADERS WITHOUT A NOMINAL
# A stand-in kit whose headers hold only what nominals() reads.
def stand_in(core, io):
    return SimpleNamespace(core_header=lambda process: core, io_header=lambda process: io)


CORE = SimpleNamespace(nom_voltage=1.2)
IO = SimpleNamespace(voltage_map={"vdd": 1.2, "iovdd": 3.3, "vss": 0.0})


def test_nominals_of_stand_in():
    assert nominals(stand_in(CORE, IO), "typ") == {
        "core": {"VDD": 1.2}, "io": {"VDD": 1.2, "IOVDD": 3.3}, "hv": {"VDD": 3.3}}


@pytest.mark.parametrize("core, io, key", [
    (SimpleNamespace(), IO, "nom_voltage"),
    (CORE, SimpleNamespace(voltage_map={"vdd": 1.2, "vss": 0.0}), "iovdd"),
    (CORE, SimpleNamespace(voltage_map={"iovdd": 3.3, "vss": 0.0}), "vdd"),
])
def test_header_without_nominal(core, io, key):
    with pytest.raises(CornerError, match=rf"\b{key}\b"):
        nominals(stand_in(core, io), "typ")


# JUST PAST THE SHIPPED RANGE
# The grid holds no -41 C, so the flag is held on corners made directly.
@pytest.mark.parametrize("temp, extrapolated", [(-41, True), (-40, False), (125, False), (126, True)])
def test_extrapolated_at_edges(temp, extrapolated):
    k = Corner(name=f"typ_nom_{temp}", process="typ", factor="nom", temp=temp, supplies={})
    assert k.extrapolated is extrapolated


# THE GRID
# 3 processes, 3 supply factors and 4 temperatures, in that order.
def test_whole_grid():
    names = grid()
    assert len(names) == 36 and len(set(names)) == 36
    assert names[:5] == ["typ_nom_-55", "typ_nom_-40", "typ_nom_25", "typ_nom_125", "typ_0.8_-55"]
    assert names[-1] == "fast_0.6_125"


def test_narrowed_grid():
    assert grid("slow", "0.6", "-55") == ["slow_0.6_-55"]
    assert grid("fast,typ", "nom", "25,-40") == ["fast_nom_25", "fast_nom_-40", "typ_nom_25", "typ_nom_-40"]
    assert grid(None, "nom,0.8,0.6", "-55,-40,25,125") == [n for n in grid() if n.startswith("typ")] + \
        [n for n in grid() if n.startswith("slow")] + [n for n in grid() if n.startswith("fast")]


@pytest.mark.parametrize("process, vdd, temp, says", [
    ("slower", None, None, "--process slower: not one of typ, slow, fast"),
    (None, "0.7", None, "--vdd 0.7: not one of nom, 0.8, 0.6"),
    (None, None, "-50", "--temp -50: not one of -55, -40, 25, 125"),
    (None, None, "25,,125", "--temp '25,,125' has an empty value"),
    (None, "nom,nom", None, "--vdd names nom more than once"),
    (None, None, "25.0", "--temp 25.0: not one of"),
])
def test_grid_refuses(process, vdd, temp, says):
    with pytest.raises(CornerError, match=re.escape(says)):
        grid(process, vdd, temp)


# SUPPLY ROUNDING OF THE GRID, A HAND TABLE
# The shipped nominals 1.20, 1.08 and 1.32 V times 1, 0.8 and 0.6, rounded to 1 mV.
HAND = {"typ": (1.2, 0.96, 0.72), "slow": (1.08, 0.864, 0.648), "fast": (1.32, 1.056, 0.792)}


def test_grid_supplies(kit):
    for name in grid(None, None, "25"):
        process, factor, _ = name.split("_")
        assert corner(name, kit).vdd() == HAND[process][("nom", "0.8", "0.6").index(factor)]
