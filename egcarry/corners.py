import re
from dataclasses import dataclass, field

PROCESSES = ("typ", "slow", "fast")
SIGNOFF_PROCESS = {"typ": "tt", "slow": "ss", "fast": "ff"}
FACTORS = {"nom": 1.0, "0.8": 0.8, "0.6": 0.6}
TEMPERATURES = (-55, -40, 25, 125)

# The kit ships characterised corners down to -40 C and up to 125 C.
SHIPPED = ("typ_nom_25", "slow_nom_125", "fast_nom_-40")
SHIPPED_OF = {"typ": "typ_nom_25", "slow": "slow_nom_125", "fast": "fast_nom_-40"}
SHIPPED_TEMPERATURES = (-40, 125)

# Supplies of each cell family, named as their pg_pin. The core family has one supply; the pads
# have a core side and an I/O side, and the thick-oxide cells take the I/O nominal.
FAMILIES = {
    "core": {"VDD": ("core", "nom_voltage")},
    "io": {"VDD": ("io", "vdd"), "IOVDD": ("io", "iovdd")},
    "hv": {"VDD": ("io", "iovdd")},
}

NAME = re.compile(r"(?P<process>[a-z]+)_(?P<factor>nom|[0-9.]+)_(?P<temp>-?[0-9]+)")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    factor: str
    temp: int
    supplies: dict = field(compare=False)

    @property
    def extrapolated(self):
        low, high = SHIPPED_TEMPERATURES
        return self.temp < low or self.temp > high

    @property
    def shipped(self):
        return self.name in SHIPPED

    @property
    def signoff_process(self):
        return SIGNOFF_PROCESS[self.process]

    def vdd(self, family="core"):
        return self.supplies[family]["VDD"]


def parse_name(name):
    match = NAME.fullmatch(name)
    if match is None or match["temp"] != str(int(match["temp"])):
        raise CornerError(f"corner '{name}' is not PROCESS_VDD_TEMP, e.g. slow_0.6_-55")
    process, factor, temp = match["process"], match["factor"], int(match["temp"])
    if process not in PROCESSES:
        raise CornerError(f"corner '{name}': process '{process}' is not one of {', '.join(PROCESSES)}")
    if factor not in FACTORS:
        raise CornerError(f"corner '{name}': supply '{factor}' is not one of {', '.join(FACTORS)}")
    if temp not in TEMPERATURES:
        raise CornerError(
            f"corner '{name}': temperature {temp} C is not one of "
            + ", ".join(str(t) for t in TEMPERATURES))
    return process, factor, temp


def nominals(kit, process):
    """Nominal supply of every family's pg_pin at a process, from the kit's shipped headers."""
    core = getattr(kit.core_header(process), "nom_voltage", None)
    sources = {
        "core": {} if core is None else {"nom_voltage": core},
        "io": kit.io_header(process).voltage_map,
    }
    table = {}
    for family, pins in FAMILIES.items():
        table[family] = {}
        for pin, (source, key) in pins.items():
            if key not in sources[source]:
                raise CornerError(f"shipped {source} header of '{process}' has no {key}")
            table[family][pin] = sources[source][key]
    return table


def corner(name, kit):
    process, factor, temp = parse_name(name)
    supplies = {
        family: {pin: round(value * FACTORS[factor], 3) for pin, value in pins.items()}
        for family, pins in nominals(kit, process).items()
    }
    return Corner(name=name, process=process, factor=factor, temp=temp, supplies=supplies)


def _listed(text, allowed, what):
    values = [value.strip() for value in text.split(",")]
    if not all(values):
        raise CornerError(f"--{what} '{text}' has an empty value")
    unknown = [value for value in values if value not in allowed]
    if unknown:
        raise CornerError(f"--{what} {', '.join(unknown)}: not one of {', '.join(allowed)}")
    twice = sorted({value for value in values if values.count(value) > 1})
    if twice:
        raise CornerError(f"--{what} names {', '.join(twice)} more than once")
    return values


def grid(processes=None, supplies=None, temperatures=None):
    """Corner names of the grid (architecture section 2): every process, supply factor and
    temperature given as comma-separated text, each list the whole axis where it is None."""
    processes = _listed(processes, PROCESSES, "process") if processes else list(PROCESSES)
    supplies = _listed(supplies, tuple(FACTORS), "vdd") if supplies else list(FACTORS)
    temperatures = (_listed(temperatures, tuple(str(t) for t in TEMPERATURES), "temp")
                    if temperatures else [str(t) for t in TEMPERATURES])
    return [f"{p}_{v}_{t}" for p in processes for v in supplies for t in temperatures]


def corners(names, kit):
    if isinstance(names, str):
        names = [n for n in names.split(",") if n]
    if not names:
        raise CornerError("no corner named")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CornerError(f"corner {', '.join(twice)} named more than once")
    return [corner(name, kit) for name in names]

