import re
from types import SimpleNamespace

import pytest

from egcarry.char import leakage
from egcarry.corners import corner
from egcarry.kit import KitError
from egcarry.spice.measure import check_echo, records
from egcarry.spice.run import Result, RunError, Runner, render


def result_of(tmp_path, text):
    return Result(deck=tmp_path / "row.sp", log=tmp_path / "row.log", text=text)


def names_deck_and_log(error, result):
    message = str(error)
    return str(result.deck) in message and str(result.log) in message


# PARSING
def test_records_parse(tmp_path):
    result = result_of(tmp_path, "Note: header\negc delay=1.5e-10 slew=2e-11\negc delay=1.7e-10 slew=3e-11\n")
    assert records(result, ("delay", "slew")) == [
        {"delay": 1.5e-10, "slew": 2e-11}, {"delay": 1.7e-10, "slew": 3e-11}]


@pytest.mark.parametrize("text", [
    "egc delay=1.5e-10 slew=abc\n",                   # not a number
    "egc delay=1.5e-10 slew=\n",                      # ngspice prints nothing for a failed meas
    "egc delay=1.5e-10 slew=nan\n",
    "egc delay=1.5e-10 slew=inf\n",
    "egc delay=1.5e-10 slew\n",                       # a word with no '='
    "egc delay=1.5e-10 slew=2e-11\negc delay=1.6e-10 2e-11\n",
    "No. of Data Rows : 2020\n",                      # no measurement line
    "",
    "egc delay=1.5e-10\n",                            # field missing
    "egc delay=1.5e-10 slew=2e-11\negc delay=1.6e-10\n",
])
def test_records_garbled(tmp_path, text):
    result = result_of(tmp_path, text)
    with pytest.raises(RunError) as error:
        records(result, ("delay", "slew"))
    assert names_deck_and_log(error.value, result)


# A REAL RUN
RC_DECK = """\
* egcarry test: RC step, {target} V target on a 1 V step
V1 in 0 PULSE(0 1 10p 100p 100p 1n 4n)
R1 in out 1k
C1 out 0 10f
.control
tran 1p 1n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val={target} rise=1
echo "egc delay=$&delay"
.endc
.end
"""


def run_and_parse(runner, name, text):
    result = runner.run(name, text)
    return records(result, ("delay",))


def test_run_measures(kit, tmp_path):
    runner = Runner(kit, jobs=1, build=tmp_path)
    try:
        rows = run_and_parse(runner, "rc_half", RC_DECK.format(target=0.5))
    finally:
        runner.close()

    # RC is 10 ps, and on a 100 ps ramp the output's 50 % lags the input's by about RC.
    assert len(rows) == 1
    assert 5e-12 < rows[0]["delay"] < 20e-12


def test_run_failed_measure(kit, tmp_path):
    runner = Runner(kit, jobs=1, build=tmp_path)
    try:
        with pytest.raises(RunError) as error:
            run_and_parse(runner, "rc_never", RC_DECK.format(target=2))
    finally:
        runner.close()
    folder = tmp_path.resolve() / "run" / "worker0"
    assert str(folder / "rc_never.sp") in str(error.value)
    assert str(folder / "rc_never.log") in str(error.value)


# NETLISTS
def test_missing_extracted_netlist(kit, tmp_path):
    with pytest.raises(KitError, match="signoff extract"):
        kit.netlist("extracted", "sg13g2_inv_1", build=tmp_path)


def test_unknown_view(kit, tmp_path):
    with pytest.raises(KitError):
        kit.netlist("layout", "sg13g2_inv_1", build=tmp_path)


# ECHOED TEMPERATURE AND SUPPLY
# At slow_nom_125 the deck runs at 125 C and 1.08 V. Echoes are printed to 6 digits, so the
# runner allows 0.01 C and 0.1 mV.
@pytest.mark.parametrize("temper, vdd, passes", [
    (125.0, 1.08, True),
    (125.0099, 1.08, True),
    (124.9901, 1.08, True),
    (125.0101, 1.08, False),
    (124.9899, 1.08, False),
    (27.0, 1.08, False),
    (125.0, 1.080099, True),
    (125.0, 1.079901, True),
    (125.0, 1.080101, False),
    (125.0, 1.079899, False),
])
def test_check_echo(kit, tmp_path, temper, vdd, passes):
    k = corner("slow_nom_125", kit)
    result = result_of(tmp_path, "")
    row = {"temper": temper, "vdd": vdd}
    if passes:
        check_echo(row, k, 1.08, result)
        return
    with pytest.raises(RunError, match="slow_nom_125") as error:
        check_echo(row, k, 1.08, result)
    assert names_deck_and_log(error.value, result)


# TEMPLATES
LEAKAGE_STATE = dict(alters="alter VIN_A dc=1.2", currents="i(VVDD)", state=0, vdd=1.2)


def test_render_fills_every_field():
    text = render("leakage_state.sp", **LEAKAGE_STATE)
    assert "{{" not in text
    assert "let power = -1.2 * (i(VVDD))" in text
    assert "let supply = -1.2 * i(VVDD)" in text


def test_render_missing_value():
    values = dict(LEAKAGE_STATE)
    del values["vdd"]
    with pytest.raises(RunError, match="missing \\['vdd'\\]"):
        render("leakage_state.sp", **values)


def test_render_unused_value():
    with pytest.raises(RunError, match="unused \\['load'\\]"):
        render("leakage_state.sp", load=1e-15, **LEAKAGE_STATE)


# LEAKAGE COLLECTION
# One line a leakage state, in order; anything else fails.
class Finished:
    def __init__(self, result):
        self._result = result

    def result(self):
        return self._result


def leakage_setup(kit):
    return SimpleNamespace(corner=corner("typ_nom_25", kit), vdd=1.2)


def test_leakage_states_out_of_order(kit, tmp_path):
    text = ("egc state=1 power=5e-11 supply=3e-11 temper=25 vdd=1.2\n"
            "egc state=0 power=4e-11 supply=4e-11 temper=25 vdd=1.2\n")
    result = result_of(tmp_path, text)
    states = [(("A", 0),), (("A", 1),)]
    with pytest.raises(RunError, match="out of order"):
        leakage.collect(leakage_setup(kit), ("leak", "", states, Finished(result)))


# Each state keeps the supply's share in pW beside its power, which the inputs add to.
SECOND_STATE = "egc state=1 power=5e-11 supply=3e-11 temper=25 vdd=1.2\n"


def collect_two(kit, result):
    states = [(("A", 0),), (("A", 1),)]
    return leakage.collect(leakage_setup(kit), ("leak", "", states, Finished(result)))


def test_leakage_supply_kept(kit, tmp_path):
    text = "egc state=0 power=4e-11 supply=4e-11 temper=25 vdd=1.2\n" + SECOND_STATE
    values, _ = collect_two(kit, result_of(tmp_path, text))
    assert [(s["when"], s["value"], s["supply"]) for s in values["states"]] == [
        ("!A", pytest.approx(40.0), pytest.approx(40.0)), ("A", pytest.approx(50.0), pytest.approx(30.0))]


@pytest.mark.parametrize("first, says", [
    ("egc state=0 power=4e-11 temper=25 vdd=1.2\n", "measurement supply missing"),
    ("egc state=0 power=4e-11 supply= temper=25 vdd=1.2\n", "measurement supply has no value"),
])
def test_leakage_supply_garbled(kit, tmp_path, first, says):
    result = result_of(tmp_path, first + SECOND_STATE)
    with pytest.raises(RunError, match=says) as error:
        collect_two(kit, result)
    assert names_deck_and_log(error.value, result)


# ERROR LINES
# The message names the log's error line, also where a blank line comes before it.
@pytest.mark.parametrize("text, says", [
    ("x = 1\n\ndoAnalyses: TRAN:  Timestep too small; time = 3.1e-08\n", "doAnalyses: TRAN:  Timestep too small"),
    ("x = 1\nError: measure  settle2  find(AT) : out of interval\n", "Error: measure  settle2  find(AT)"),
    ("x = 1\n meas tran settle2 find v(y) at=4.7e-08 failed!\n", "meas tran settle2 find v(y) at=4.7e-08 failed!"),
])
def test_error_line_named(text, says):
    from egcarry.spice.run import check_result
    with pytest.raises(RunError, match=re.escape(f"ngspice: {says}")):
        check_result(Result("d.sp", "d.log", text), 0)
