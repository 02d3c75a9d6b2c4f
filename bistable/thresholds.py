"""Thresholds and header of the shipped Liberty"""

import math
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty


class HeaderError(Exception):
    pass


THRESHOLD_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

# library attributes carried into our header unchanged
CARRIED_KEYS = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "default_max_transition",
    "default_input_pin_cap",
    "default_output_pin_cap",
    "default_inout_pin_cap",
    "default_fanout_load",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
)


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    lower_fall: float
    upper_rise: float
    upper_fall: float
    derate: float

    def ramp(self, transition, rising):
        """Full 0 to 100 % ramp time of an input edge whose table transition is given."""
        lower, upper = (self.lower_rise, self.upper_rise) if rising else (self.lower_fall, self.upper_fall)
        return transition * self.derate / ((upper - lower) / 100.0)

    def written_transition(self, measured, rising):
        """Liberty transition of an output whose lower-to-upper time was measured."""
        return measured / self.derate

    def delay_level(self, rising, output):
        pct = (self.output_rise if rising else self.output_fall) if output else (
            self.input_rise if rising else self.input_fall
        )
        return pct / 100.0

    def slew_levels(self, rising):
        if rising:
            return self.lower_rise / 100.0, self.upper_rise / 100.0
        return self.lower_fall / 100.0, self.upper_fall / 100.0


@dataclass(frozen=True)
class Header:
    path: Path
    name: str
    thresholds: Thresholds
    carried: tuple
    operating_conditions: str
    voltage: float
    temperature: float
    process: float
    voltage_map: tuple


def header_text(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise HeaderError(f"cannot read Liberty header {path}: {error.strerror}") from error
    cut = text.find("\n    cell (")
    if cut < 0:
        cut = text.find("cell (")
    if cut < 0:
        return text
    return text[:cut] + "\n}\n"


def _string(value):
    return str(value).strip('"')


def _finite(value, key, path):
    """A header number, which must be finite: liberty-parser reads nan, inf and 1e400 as floats."""
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise HeaderError(f"{path}: {key} is not a number ({value})") from error
    if not math.isfinite(number):
        raise HeaderError(f"{path}: {key} is {value}, not a finite number")
    return number


def read_header(path):
    path = Path(path)
    try:
        library = parse_liberty(header_text(path))
    except HeaderError:
        raise
    except Exception as error:
        raise HeaderError(f"{path}: liberty-parser could not read the header ({error})") from error
    attributes = {a.name: a.value for a in library.attributes}

    # the thresholds, all of which must be present
    missing = [key for key in THRESHOLD_KEYS if key not in attributes]
    if missing:
        raise HeaderError(f"{path}: header lacks {', '.join(missing)}")
    values = {key: _finite(attributes[key], key, path) for key in THRESHOLD_KEYS}
    for key, value in values.items():
        if key.endswith(("_pct_rise", "_pct_fall")) and not 0 <= value <= 100:
            raise HeaderError(f"{path}: {key} is {value}, not a share of the supply in percent")
    for edge in ("rise", "fall"):
        lower = values[f"slew_lower_threshold_pct_{edge}"]
        upper = values[f"slew_upper_threshold_pct_{edge}"]
        if not 0 <= lower < upper <= 100:
            raise HeaderError(f"{path}: slew thresholds for {edge} are {lower} and {upper}")
    if values["slew_derate_from_library"] <= 0:
        raise HeaderError(f"{path}: slew derate must be positive")
    thresholds = Thresholds(
        input_rise=values["input_threshold_pct_rise"],
        input_fall=values["input_threshold_pct_fall"],
        output_rise=values["output_threshold_pct_rise"],
        output_fall=values["output_threshold_pct_fall"],
        lower_rise=values["slew_lower_threshold_pct_rise"],
        lower_fall=values["slew_lower_threshold_pct_fall"],
        upper_rise=values["slew_upper_threshold_pct_rise"],
        upper_fall=values["slew_upper_threshold_pct_fall"],
        derate=values["slew_derate_from_library"],
    )

    # operating conditions named as the default
    default = _string(attributes.get("default_operating_conditions", ""))
    conditions = [g for g in library.get_groups("operating_conditions")]
    chosen = None
    for group in conditions:
        if not default or _string(group.args[0]) == default:
            chosen = group
            break
    if chosen is None:
        raise HeaderError(f"{path}: no operating_conditions group named {default!r}")
    chosen_attributes = {a.name: a.value for a in chosen.attributes}
    for key in ("voltage", "temperature"):
        if key not in chosen_attributes:
            raise HeaderError(f"{path}: operating_conditions {_string(chosen.args[0])} lacks {key}")
    carried = tuple((key, attributes[key]) for key in CARRIED_KEYS if key in attributes)
    for key, value in carried:
        for part in value if isinstance(value, list) else [value]:
            if isinstance(part, (int, float)) and not math.isfinite(part):
                raise HeaderError(f"{path}: {key} is {part}, not a finite number")
    voltage_map = tuple(
        (_string(a.value[0]), _finite(a.value[1], f"voltage_map {_string(a.value[0])}", path))
        for a in library.attributes if a.name == "voltage_map"
    )
    return Header(
        path=path,
        name=_string(library.args[0]),
        thresholds=thresholds,
        carried=carried,
        operating_conditions=_string(chosen.args[0]),
        voltage=_finite(chosen_attributes["voltage"], "voltage", path),
        temperature=_finite(chosen_attributes["temperature"], "temperature", path),
        process=_finite(chosen_attributes.get("process", 1.0), "process", path),
        voltage_map=voltage_map,
    )
