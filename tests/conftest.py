import pytest

from egcarry.kit import Header, Kit


# THE KIT
# Kit() fails without PDK_ROOT or the kit, and so do the tests that need it.
@pytest.fixture(scope="session")
def kit():
    return Kit()


# A FIXED HEADER
# Thresholds 50 % delay and 20-80 % slew, derate 1, the units of the plan (architecture section 1).
@pytest.fixture(scope="session")
def header():
    thresholds = {f"{kind}_pct_{edge}": value
                  for kind, value in (("input_threshold", 50.0), ("output_threshold", 50.0),
                                      ("slew_lower_threshold", 20.0), ("slew_upper_threshold", 80.0))
                  for edge in ("rise", "fall")}
    return Header(
        name="fixed", nom_process=1.0, nom_voltage=1.2, nom_temperature=25.0, time_unit="1ns",
        capacitive_load_unit=(1.0, "pf"), voltage_unit="1V", current_unit="1uA",
        leakage_power_unit="1pW", pulling_resistance_unit="1kohm", thresholds=thresholds,
        slew_derate=1.0, voltage_map={})
