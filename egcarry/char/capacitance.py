from ..spice.measure import check_echo, records
from ..spice.run import RunError, render
from .setup import START

# Index point of the input edge: the kit's fourth slew (0.3294 ns at every shipped corner), slow enough
# that the output has switched inside the edge, so the charge holds the Miller share.
SLEW_POINT = 3
HOLD = 2e-9               # s after each edge, for the output to settle


def deck(setup, arc, slew, load):
    s = setup
    text, fall_from, fall_to = s.pulse(slew, START, HOLD)
    rise_to = START + s.duration(slew, "rise")
    stop = fall_to + HOLD
    return render(
        "capacitance.sp", **s.common(arc.key),
        slew=slew, load=load, load_farad=f"{load * 1e-12:.6g}",
        pin=arc.pin, output=arc.output, shape=s.shape.source,
        side_sources=s.sources(arc.side_values(s.cell.inputs)),
        input=text, step=f"{s.ramp(slew, 'rise') / 50:.6g}", stop=f"{stop:.6g}",
        rise_from=START, rise_to=f"{rise_to:.6g}", fall_from=f"{fall_from:.6g}", fall_to=f"{fall_to:.6g}",
    )


def submit(setup, arc, slews, loads):
    slew, load = slews[SLEW_POINT], loads[0]
    name = setup.deck_name(arc.pin, "capacitance")
    text = deck(setup, arc, slew, load)
    return name, text, slew, load, setup.runner.submit(name, text)


def collect(setup, job):
    name, text, slew, load, future = job
    result = future.result()
    rows = records(result, ("rise", "fall", "temper", "vdd"))
    if len(rows) != 1:
        raise RunError(f"{len(rows)} capacitance lines printed for one: deck {result.deck}, log {result.log}")
    row = rows[0]
    check_echo(row, setup.corner, setup.vdd, result)
    rise, fall = row["rise"] * 1e12, row["fall"] * 1e12
    return {
        "rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2,
        "slew": slew, "load": load, "deck": name,
    }, {name: text}
