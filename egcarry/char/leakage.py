from ..cells import leakage_states, when_of
from ..spice.measure import check_echo, records
from ..spice.run import RunError, render


def deck(setup):
    s = setup
    states = leakage_states(s.cell)
    blocks = []
    for index, state in enumerate(states):
        alters = "\n".join(f"alter VIN_{pin} dc={s.vdd if value else 0}" for pin, value in state)
        currents = " + ".join(["i(VVDD)"] + [f"i(VIN_{pin})" for pin, value in state if value])
        blocks.append(render("leakage_state.sp", alters=alters, currents=currents, state=index,
                             vdd=s.vdd))
    text = render(
        "leakage.sp", **s.common("every input state"),
        input_sources=s.sources({pin: 0 for pin in s.cell.inputs}, prefix="VIN"),
        states="\n".join(blocks),
    )
    return states, text


def submit(setup):
    states, text = deck(setup)
    name = setup.deck_name("leakage")
    return name, text, states, setup.runner.submit(name, text)


def collect(setup, job):
    name, text, states, future = job
    result = future.result()
    rows = records(result, ("state", "power", "supply", "temper", "vdd"))
    if [int(r["state"]) for r in rows] != list(range(len(states))):
        raise RunError(f"leakage states printed out of order: deck {result.deck}, log {result.log}")
    values = []
    for row, state in zip(rows, states):
        check_echo(row, setup.corner, setup.vdd, result)
        values.append({"when": when_of(state), "value": row["power"] * 1e12,
                       "supply": row["supply"] * 1e12})
    mean = sum(v["value"] for v in values) / len(values)
    return {"states": values, "cell_leakage_power": mean, "deck": name}, {name: text}
