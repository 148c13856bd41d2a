import math
import re

from .run import RunError

LINE = re.compile(r"^egc (.*)$", re.M)

# Echoes are printed to 6 significant digits.
TEMPERATURE_TOLERANCE = 0.01
SUPPLY_TOLERANCE = 1e-4


def records(result, fields):
    """Parse the deck's 'egc key=value ...' lines; every field must be a finite number."""
    rows = []
    for match in LINE.finditer(result.text):
        row = {}
        for word in match.group(1).split():
            if "=" not in word:
                raise RunError(f"unparsed measurement '{word}': deck {result.deck}, log {result.log}")
            key, value = word.split("=", 1)
            try:
                number = float(value)
            except ValueError:
                raise RunError(
                    f"measurement {key} has no value ('{value}'): deck {result.deck}, log {result.log}")
            if not math.isfinite(number):
                raise RunError(f"measurement {key} is {value}: deck {result.deck}, log {result.log}")
            row[key] = number
        missing = [f for f in fields if f not in row]
        if missing:
            raise RunError(
                f"measurement {', '.join(missing)} missing: deck {result.deck}, log {result.log}")
        rows.append(row)
    if not rows:
        raise RunError(f"no measurement printed: deck {result.deck}, log {result.log}")
    return rows


def check_echo(row, corner, vdd, result):
    """ngspice's own temperature and supply must be the corner's."""
    if abs(row["temper"] - corner.temp) > TEMPERATURE_TOLERANCE:
        raise RunError(
            f"echoed temperature {row['temper']:g} C differs from corner {corner.name} "
            f"({corner.temp} C): deck {result.deck}, log {result.log}")
    if abs(row["vdd"] - vdd) > SUPPLY_TOLERANCE:
        raise RunError(
            f"echoed supply {row['vdd']:g} V differs from corner {corner.name} "
            f"({vdd:g} V): deck {result.deck}, log {result.log}")
