import dataclasses
from pathlib import Path

import pytest

from egcarry.corners import grid
from egcarry.waveform import (LONGEST, SHORTEST, Shape, WaveformError, check, duration, judging, pwl, read,
                              stretch)

ROOT = Path(__file__).resolve().parent.parent

# A made-up shape, not normalised to any header: 20 % at 0.5, 80 % at 1.5.
SHAPE = Shape(points=((0.0, 0.0), (0.5, 0.2), (1.5, 0.8), (3.0, 1.0)), source="test")


def with_slews(header, lower, upper):
    thresholds = dict(header.thresholds)
    for edge in ("rise", "fall"):
        thresholds[f"slew_lower_threshold_pct_{edge}"] = lower
        thresholds[f"slew_upper_threshold_pct_{edge}"] = upper
    return dataclasses.replace(header, thresholds=thresholds)


def close(a, b):
    return a == pytest.approx(b, rel=1e-12, abs=1e-24)


# STRETCH AGAINST A HAND CALCULATION
# 20-80 % header, slew 0.1 ns: 0.2 at 0.5 and 0.8 at 1.5 span 1 table unit, so 1 unit is 0.1 ns.
# The point (0.5, 0.2) lies at start + 0.05 ns, 0.24 V of 1.2 V; (3.0, 1.0) at start + 0.3 ns.
def test_stretch_20_80(header):
    points = pwl(SHAPE, 0.1, "rise", header, 1.2, 1e-9)
    assert close(points[1][0], 1.05e-9) and close(points[1][1], 0.24)
    assert close(points[3][0], 1.3e-9) and close(points[3][1], 1.2)
    assert close(duration(SHAPE, 0.1, "rise", header), 0.3e-9)


# 10-90 % header, slew 0.1 ns: 0.1 falls halfway from (0, 0) to (0.5, 0.2), at 0.25. 0.9 falls
# halfway from (1.5, 0.8) to (3.0, 1.0), at 2.25. The span is 2 units, so 1 unit is 0.05 ns.
# The point (1.5, 0.8) lies at start + 0.075 ns, 0.96 V; (3.0, 1.0) at start + 0.15 ns.
def test_stretch_10_90(header):
    ninety = with_slews(header, 10.0, 90.0)
    points = pwl(SHAPE, 0.1, "rise", ninety, 1.2, 1e-9)
    assert close(points[2][0], 1.075e-9) and close(points[2][1], 0.96)
    assert close(points[3][0], 1.15e-9) and close(points[3][1], 1.2)


# A table whose first point is not at time 0 still starts at the given start.
def test_pwl_starts_at_start(header):
    later = Shape(points=tuple((t + 2.0, s) for t, s in SHAPE.points), source="test")
    shifted = pwl(later, 0.1, "rise", header, 1.2, 1e-9)
    for (t, v), (t_first, v_first) in zip(shifted, pwl(SHAPE, 0.1, "rise", header, 1.2, 1e-9)):
        assert close(t, t_first) and v == v_first


# A derate of 0.5 halves the time between the thresholds: 0.1 ns reads as 0.05 ns.
def test_stretch_derate(header):
    derated = dataclasses.replace(header, slew_derate=0.5)
    assert close(stretch(SHAPE, 0.1, "rise", derated)[2], 0.075e-9)


@pytest.mark.parametrize("lower, upper", [(10.0, 90.0), (20.0, 80.0), (30.0, 70.0)])
def test_stretched_slew_is_asked_slew(header, lower, upper):
    other = with_slews(header, lower, upper)
    for edge in ("rise", "fall"):
        points = pwl(SHAPE, 0.2, edge, other, 1.0, 0.0)
        volts = [v for _, v in points] if edge == "rise" else [1 - v for _, v in points]
        times = [t for t, _ in points]

        def at(share):
            for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
                if v1 >= share:
                    return t0 + (share - v0) / (v1 - v0) * (t1 - t0)

        # A fall crosses the upper voltage threshold first, where 1 - v is 1 - upper.
        if edge == "rise":
            span = at(upper / 100) - at(lower / 100)
        else:
            span = at(1 - lower / 100) - at(1 - upper / 100)
        assert close(span, 0.2e-9)


# FALLING INPUT: THE MIRROR
def test_fall_is_mirror(header):
    rising = pwl(SHAPE, 0.1, "rise", header, 1.0, 0.0)
    falling = pwl(SHAPE, 0.1, "fall", header, 1.0, 0.0)
    assert [v for _, v in falling] == [1 - s for _, s in SHAPE.points]
    assert [t for t, _ in falling] == [t for t, _ in rising]


# Other fall thresholds than rise ones: the fall's times follow its own thresholds.
def test_fall_uses_fall_thresholds(header):
    thresholds = dict(header.thresholds, slew_lower_threshold_pct_fall=10.0,
                      slew_upper_threshold_pct_fall=90.0)
    mixed = dataclasses.replace(header, thresholds=thresholds)
    # The mirror crosses 90 % where the share is 0.1 (0.25) and 10 % where it is 0.9 (2.25).
    assert close(stretch(SHAPE, 0.1, "fall", mixed)[2], 0.075e-9)
    assert close(stretch(SHAPE, 0.1, "rise", mixed)[2], 0.15e-9)


# Unequal fall thresholds: the mirror crosses 90 % where the share is 0.1 (0.25) and 20 % where
# it is 0.8 (1.5). The span is 1.25 units, so 1 unit is 0.08 ns at 0.1 ns and the point at 1.5
# lies at 0.12 ns. Read with the rise order (0.2 and 0.9), the span would be 1.75 units.
def test_fall_thresholds_unequal(header):
    thresholds = dict(header.thresholds, slew_lower_threshold_pct_fall=20.0,
                      slew_upper_threshold_pct_fall=90.0)
    uneven = dataclasses.replace(header, thresholds=thresholds)
    assert close(stretch(SHAPE, 0.1, "fall", uneven)[2], 0.12e-9)


@pytest.mark.parametrize("slew", [0.0, -0.1, float("nan"), "0.1", None])
def test_bad_slew(header, slew):
    with pytest.raises(WaveformError):
        stretch(SHAPE, slew, "rise", header)


def test_bad_edge(header):
    with pytest.raises(WaveformError):
        pwl(SHAPE, 0.1, "rising", header, 1.2, 0.0)


@pytest.mark.parametrize("lower, upper, says", [
    (80.0, 20.0, "slew thresholds 80 and 20 % of rise"),
    (30.0, 30.0, "slew thresholds 30 and 30 % of rise"),
    (0.0, 80.0, "slew thresholds 0 and 80 % of rise"),
    (20.0, 100.0, "slew thresholds 20 and 100 % of rise"),
])
def test_thresholds_out_of_order(header, lower, upper, says):
    with pytest.raises(WaveformError) as error:
        stretch(SHAPE, 0.1, "rise", with_slews(header, lower, upper))
    assert f"header fixed: {says} do not lie in order inside the swing" in str(error.value)


# READING
def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


GOOD = "[models]\nwaveform = [[0, 0], [0.5, 0.2], [1.5, 0.8], [3, 1]]\n"


def test_read_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, "wave.toml", GOOD)
    shape = read("wave.toml")
    assert shape.points == SHAPE.points
    assert shape.source == "wave.toml"


@pytest.mark.parametrize("include", ['"wave.toml"', '["limits.toml", "wave.toml"]'])
def test_read_follows_include(tmp_path, monkeypatch, include):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, "wave.toml", GOOD)
    write(tmp_path, "limits.toml", 'kind = "models"\n')
    write(tmp_path, "top.toml", f"include = {include}\n")
    shape = read("top.toml")
    assert shape.points == SHAPE.points
    assert shape.source == "wave.toml"


def test_read_follows_nested_include(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    write(tmp_path / "signoff", "wave.toml", GOOD)
    write(tmp_path / "signoff", "middle.toml", 'include = "signoff/wave.toml"\n')
    write(tmp_path / "signoff", "top.toml", 'include = ["signoff/middle.toml"]\n')
    assert read("signoff/top.toml").source == "signoff/wave.toml"


def test_read_none(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, "limits.toml", 'kind = "models"\n[models]\ndiffers = {}\n')
    write(tmp_path, "top.toml", 'include = "limits.toml"\n')
    with pytest.raises(WaveformError, match="top.toml"):
        read("top.toml")


@pytest.mark.parametrize("top", [
    f'include = "wave.toml"\n{GOOD}',                  # the configuration and its include
    'include = ["wave.toml", "other.toml"]\n',         # two includes
])
def test_read_two(tmp_path, monkeypatch, top):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, "wave.toml", GOOD)
    write(tmp_path, "other.toml", GOOD)
    write(tmp_path, "top.toml", top)
    with pytest.raises(WaveformError, match="declared in"):
        read("top.toml")


@pytest.mark.parametrize("top", [
    'include = "missing.toml"\n',                      # include not there
    "include = 3\n",                                   # include not a path
    'include = ["wave.toml", 3]\n',
    "[models\nwaveform = [[0, 0], [1, 1]]\n",          # not TOML
    "models = 1\n",                                    # models not a table
    f'include = "top.toml"\n{GOOD}',                   # includes itself
])
def test_read_garbled_configuration(tmp_path, monkeypatch, top):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, "wave.toml", GOOD)
    write(tmp_path, "top.toml", top)
    with pytest.raises(WaveformError):
        read("top.toml")


def test_read_missing_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(WaveformError):
        read("absent.toml")


# GARBLED TABLES, each a step past its limit
@pytest.mark.parametrize("table", [
    "[[0, 0]]",                                        # one point
    "[]",
    "[[0, 0], [1, 0.5], [2, 0.4999], [3, 1]]",         # share falls
    "[[0, 0], [1, 0.5], [1, 0.6], [3, 1]]",            # time does not rise
    "[[0, 0], [1, 0.5], [0.9999, 0.6], [3, 1]]",
    "[[0, 0.001], [1, 1]]",                            # does not start at 0
    "[[0, -0.001], [1, 1]]",
    "[[0, 0], [1, 0.999]]",                            # does not end at 1
    "[[0, 0], [1, 1.001]]",
    "[[0, 0], [1, 0.5, 0.6], [2, 1]]",                 # a point of three numbers
    "[[0, 0], [1], [2, 1]]",                           # a point of one number
    '[[0, 0], [1, "0.5"], [2, 1]]',                    # not a number
    "[[0, 0], [1, true], [2, 1]]",
    "[[0, 0], [nan, 0.5], [2, 1]]",
    "[[0, 0], [1, 0.5], [inf, 1]]",
    "[[0, 0], 1, [2, 1]]",
    '"0 0 1 1"',
])
def test_garbled_table(tmp_path, monkeypatch, table):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, "wave.toml", f"[models]\nwaveform = {table}\n")
    with pytest.raises(WaveformError):
        read("wave.toml")


# SHAPES THAT WOULD MAKE AN ABSURD TIME STEP
# The whole shape may last at most 20 of its 20-80 % spans, and no segment less than 0.01 of it.
# These shapes span 100 units from 0.2 at 100 to 0.8 at 200, so each limit falls on a whole
# number of units.
def test_span_limits():
    assert LONGEST == 20 and SHORTEST == 0.01


@pytest.mark.parametrize("table", [
    [[0, 0], [100, 0.2], [200, 0.8], [2000, 1]],                  # 20 spans long
    [[0, 0], [100, 0.2], [200, 0.8], [201, 0.9], [300, 1]],      # a segment of 0.01 span
    [[0, 0], [1, 0.1], [100, 0.2], [200, 0.8], [300, 1]],
])
def test_shape_inside_limits(table):
    assert len(check(table, "test")) == len(table)


@pytest.mark.parametrize("table, says", [
    ([[0, 0], [1, 0], [1.0000001, 1]], "waveform lasts 16666668 times its 20-80 % span"),
    ([[0, 0], [100, 0.2], [200, 0.8], [2000.001, 1]], "waveform lasts 20.00001 times its 20-80 % span"),
    ([[0, 0], [100, 0.2], [200, 0.8], [200.99, 0.9], [300, 1]],
     "waveform segment before point 3 lasts 0.0099 of its 20-80 % span"),
    ([[0, 0], [0.99, 0.1], [100, 0.2], [200, 0.8], [300, 1]],
     "waveform segment before point 1 lasts 0.0099 of its 20-80 % span"),
    ([[0, 0], [100, 0.2], [200, 0.8], [299.01, 0.9], [300, 1]],
     "waveform segment before point 4 lasts 0.0099 of its 20-80 % span"),
])
def test_shape_past_limits(tmp_path, monkeypatch, table, says):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, "wave.toml", f"[models]\nwaveform = {table}\n")
    with pytest.raises(WaveformError) as error:
        read("wave.toml")
    assert str(error.value).startswith(f"wave.toml: {says}")


# Flat stretches are allowed: share only may not fall.
def test_flat_share(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, "wave.toml", "[models]\nwaveform = [[0, 0], [1, 0], [2, 0.5], [3, 0.5], [4, 1]]\n")
    assert len(read("wave.toml").points) == 5


# THE COMMITTED SHAPE
def test_committed_shape(header, monkeypatch):
    monkeypatch.chdir(ROOT)
    shape = read("signoff/waveform_typ_nom_25.toml")
    times = dict((s, t) for t, s in shape.points)
    assert shape.points[0] == (0.0, 0.0) and shape.points[-1][1] == 1.0
    assert times[0.8] - times[0.2] == 1.0
    shares = [s for _, s in shape.points]
    stretched = stretch(shape, 1.0, "rise", header)
    assert close(stretched[shares.index(0.8)] - stretched[shares.index(0.2)], 1e-9)


# CORNERS OF THE CONFIGURATION
# Gathered from the configuration and every file it includes, in order.
def test_read_corners(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, "wave.toml", GOOD)
    write(tmp_path, "limits.toml", '[[corner]]\nname = "typ_nom_25"\n[[corner]]\nname = "slow_nom_125"\n')
    write(tmp_path, "top.toml", 'include = ["limits.toml", "wave.toml"]\n[[corner]]\nname = "fast_nom_-40"\n')
    shape = read("top.toml")
    assert shape.corners == ("fast_nom_-40", "typ_nom_25", "slow_nom_125")
    assert shape.configuration == "top.toml"


def test_corner_without_name(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write(tmp_path, "top.toml", GOOD + '[[corner]]\nvdd = 1.2\n')
    with pytest.raises(WaveformError, match="without a name"):
        read("top.toml")


def test_committed_configuration(monkeypatch):
    monkeypatch.chdir(ROOT)
    shape = read("signoff/egcarry.toml")
    assert shape.source == "signoff/waveform_typ_nom_25.toml"
    assert shape.corners == ("typ_nom_25", "slow_nom_125", "fast_nom_-40")


# THE CONFIGURATION THAT JUDGES A CORNER
# Each corner takes the shape of the one configuration that lists it, the CI pair first, then the
# grid folder's, or of the one configuration given.
def grid_case(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff" / "grid").mkdir(parents=True)
    write(tmp_path, "signoff/wave.toml", GOOD)
    write(tmp_path, "signoff/other.toml", GOOD.replace("[3, 1]", "[4, 1]"))
    write(tmp_path, "signoff/egcarry.toml", 'include = ["signoff/wave.toml"]\n[[corner]]\nname = "typ_nom_25"\n')
    write(tmp_path, "signoff/egcarry_edges.toml",
          'include = ["signoff/other.toml"]\n[[corner]]\nname = "slow_0.6_-55"\n')
    write(tmp_path, "signoff/grid/egcarry_grid_typ_0.8_25.toml",
          'include = ["signoff/other.toml"]\n[[corner]]\nname = "typ_0.8_25"\n')


def test_judging_finds_each_configuration(tmp_path, monkeypatch):
    grid_case(tmp_path, monkeypatch)
    found = judging(["typ_0.8_25", "typ_nom_25", "slow_0.6_-55"])
    assert found["typ_nom_25"].configuration == "signoff/egcarry.toml"
    assert found["slow_0.6_-55"].configuration == "signoff/egcarry_edges.toml"
    assert found["typ_0.8_25"].configuration == "signoff/grid/egcarry_grid_typ_0.8_25.toml"
    assert found["typ_0.8_25"].source == "signoff/other.toml"
    assert found["typ_nom_25"].points != found["typ_0.8_25"].points


def test_judging_given_configuration(tmp_path, monkeypatch):
    grid_case(tmp_path, monkeypatch)
    assert judging(["slow_0.6_-55"], "signoff/egcarry_edges.toml")["slow_0.6_-55"].source == "signoff/other.toml"
    with pytest.raises(WaveformError, match=r"no configuration judges corner typ_nom_25 \(of signoff/egcarry_edges.toml\)"):
        judging(["slow_0.6_-55", "typ_nom_25"], "signoff/egcarry_edges.toml")


def test_judging_refuses_unjudged(tmp_path, monkeypatch):
    grid_case(tmp_path, monkeypatch)
    with pytest.raises(WaveformError, match="no configuration judges corner fast_0.6_125"):
        judging(["typ_nom_25", "fast_0.6_125"])


def test_judging_refuses_two(tmp_path, monkeypatch):
    grid_case(tmp_path, monkeypatch)
    write(tmp_path, "signoff/grid/egcarry_grid_typ_nom_25.toml",
          'include = ["signoff/wave.toml"]\n[[corner]]\nname = "typ_nom_25"\n')
    with pytest.raises(WaveformError, match="corner typ_nom_25 is judged by signoff/egcarry.toml and "
                                            "signoff/grid/egcarry_grid_typ_nom_25.toml"):
        judging(["typ_nom_25"])


def test_judging_garbled_grid_configuration(tmp_path, monkeypatch):
    grid_case(tmp_path, monkeypatch)
    write(tmp_path, "signoff/grid/egcarry_grid_fast_0.6_125.toml", "[[corner]\n")
    with pytest.raises(WaveformError, match="not TOML"):
        judging(["typ_nom_25"])


def test_committed_grid(monkeypatch):
    """Every corner of the 36-corner grid is judged by exactly one committed configuration."""
    monkeypatch.chdir(ROOT)
    found = judging(grid())
    assert len(found) == 36
    assert found["typ_nom_25"].source == "signoff/waveform_typ_nom_25.toml"
    assert found["slow_0.6_-55"].source == "signoff/waveform_slow_0.6_-55.toml"
