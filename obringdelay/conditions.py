import gzip
import math
import re
from dataclasses import dataclass

from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

from . import kits
from .errors import ObringdelayError

TIME_UNITS = {"1ps": 1e-12, "1ns": 1e-9}
CAPACITANCE_UNITS = {"1ff": 1e-15, "1pf": 1e-12}
CELL_GROUP = re.compile(r"^\s*cell\s*\(")
# driver waveform slews closer than this share one axis point; sky130 lists pairs only femtoseconds apart
SLEW_MERGE = 1e-3


class ConditionsError(ObringdelayError):
    pass


def split_variant(label):
    """(flavour, corner) of a variant such as R-ss or sky130hd-ss_100C_1v60"""
    try:
        return kits.split_variant(label)
    except kits.KitError as error:
        raise ConditionsError(str(error)) from None


@dataclass(frozen=True)
class Template:
    name: str
    variable_1: str
    variable_2: str | None
    index_1: tuple[float, ...]
    index_2: tuple[float, ...] | None


@dataclass(frozen=True)
class Waveform:
    """an input edge as the share of its travel that it has reached at each time: levels from 0 to 1, times from 0 in
    units of the time between the library's lower and upper slew thresholds; a falling edge is the rising one
    mirrored, so the rising and falling thresholds must lie mirrored too"""
    levels: tuple[float, ...]
    times: tuple[float, ...]

    def __post_init__(self):
        if len(self.levels) != len(self.times) or len(self.levels) < 2:
            raise ConditionsError(f"waveform: {len(self.levels)} levels and {len(self.times)} times; need two or "
                                  "more of each, as many times as levels")
        if not all(math.isfinite(value) for value in (*self.levels, *self.times)):
            raise ConditionsError("waveform: a level or time is not finite")
        if self.levels[0] != 0.0 or self.levels[-1] != 1.0 or self.times[0] != 0.0:
            raise ConditionsError(f"waveform: levels run from {self.levels[0]} to {self.levels[-1]} and times from "
                                  f"{self.times[0]}; they must run from 0 to 1 and from 0")
        for name, values in (("levels", self.levels), ("times", self.times)):
            if any(not later > earlier for earlier, later in zip(values, values[1:])):
                raise ConditionsError(f"waveform: {name} are not strictly increasing")

    def time_at(self, level):
        """time at which the edge reaches level, a share of its travel, by linear interpolation"""
        if not 0.0 <= level <= 1.0:
            raise ConditionsError(f"waveform: level {level} is not a share of the travel")
        for index in range(1, len(self.levels)):
            if level <= self.levels[index]:
                low, high = self.levels[index - 1], self.levels[index]
                share = (level - low) / (high - low)
                return self.times[index - 1] + share * (self.times[index] - self.times[index - 1])
        return self.times[-1]

    @property
    def end(self):
        return self.times[-1]


def travel_thresholds(found) -> tuple[float, float]:
    """the lower and upper slew thresholds as shares of an edge's travel, the same for both edges, or an error"""
    rising = (found.slew_lower_rise, found.slew_upper_rise)
    falling = (1.0 - found.slew_upper_fall, 1.0 - found.slew_lower_fall)
    if any(abs(a - b) > 1e-9 for a, b in zip(rising, falling)):
        raise ConditionsError(f"{found.path}: slew thresholds {rising[0]:.0%} to {rising[1]:.0%} rising and "
                              f"{found.slew_upper_fall:.0%} to {found.slew_lower_fall:.0%} falling are not mirrored, "
                              "so one driver waveform cannot serve both edges")
    return rising


def waveform_from_crossings(found, levels, crossings) -> Waveform:
    """the waveform of an edge that crossed each level (a share of its travel, strictly between 0 and 1, the slew
    thresholds among them) at the given times; it is carried on from its first two and its last two levels to 0
    and 1 at their slopes, then shifted to start at 0 and scaled to 1 between the slew thresholds"""
    levels, crossings = [float(value) for value in levels], [float(value) for value in crossings]
    if len(levels) != len(crossings) or len(levels) < 3:
        raise ConditionsError(f"waveform: {len(crossings)} crossings of {len(levels)} levels; need three or more, one "
                              "a level")
    if not 0.0 < levels[0] or not levels[-1] < 1.0:
        raise ConditionsError("waveform: the measured levels must lie strictly between 0 and 1")
    if any(not later > earlier for values in (levels, crossings) for earlier, later in zip(values, values[1:])):
        raise ConditionsError("waveform: the levels or their crossing times are not strictly increasing")
    lower, upper = travel_thresholds(found)
    at = {}
    for threshold in (lower, upper):
        matches = [crossing for level, crossing in zip(levels, crossings) if abs(level - threshold) < 1e-12]
        if not matches:
            raise ConditionsError(f"waveform: the levels must hold the slew thresholds {lower:g} and {upper:g}")
        at[threshold] = matches[0]

    start = crossings[0] - levels[0] * (crossings[1] - crossings[0]) / (levels[1] - levels[0])
    stop = crossings[-1] + (1.0 - levels[-1]) * (crossings[-1] - crossings[-2]) / (levels[-1] - levels[-2])
    times = [start, *crossings, stop]
    span = at[upper] - at[lower]
    return Waveform(tuple([0.0, *levels, 1.0]), tuple((time - start) / span for time in times))


def mean_waveform(first: Waveform, second: Waveform) -> Waveform:
    """the mean of two waveforms on the same levels"""
    if first.levels != second.levels:
        raise ConditionsError("waveform: a mean needs two waveforms on the same levels")
    return Waveform(first.levels, tuple((a + b) / 2 for a, b in zip(first.times, second.times)))


@dataclass(frozen=True)
class Conditions:
    path: str
    library: str
    flavour: str
    corner: str
    supply: float
    temperature: float
    voltage_map: dict[str, float]
    input_threshold_rise: float
    input_threshold_fall: float
    output_threshold_rise: float
    output_threshold_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float
    time_unit: float
    time_unit_text: str
    capacitance_unit: float
    capacitance_unit_text: str
    templates: dict[str, Template]
    max_transition: float
    driver_slews: tuple[float, ...]
    power: str
    # the input edge of arc runs and of the timed paths: None is a straight ramp
    waveform: Waveform | None = None


def delay_template(found: Conditions) -> Template:
    """the header's one table template of input_net_transition x total_output_net_capacitance"""
    matching = [template for template in found.templates.values()
                if (template.variable_1, template.variable_2) == ("input_net_transition",
                                                                  "total_output_net_capacitance")]
    if len(matching) != 1:
        raise ConditionsError(f"{found.path}: lu_table_template: expected one template of input_net_transition x "
                              f"total_output_net_capacitance, found {len(matching)}")
    return matching[0]


def driver_slew_axis(found: Conditions, points: int = 7) -> tuple[float, ...]:
    """geometric input slews (s) from the least driver waveform slew to default_max_transition"""
    field = f"{found.path}: normalized_driver_waveform"
    if not found.driver_slews:
        raise ConditionsError(f"{field}: no group in the header, so there is no least driver slew")
    low, high = found.driver_slews[0], found.max_transition
    if not 0.0 < low < high:
        raise ConditionsError(f"{field}: least slew {low:g} s is not between 0 and "
                              f"default_max_transition {high:g} s")
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise ConditionsError(f"{field}: points {points!r}: need an integer of at least 2")

    ratio = high / low
    axis = [low * ratio ** (k / (points - 1)) for k in range(points)]
    axis[-1] = high
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise ConditionsError(f"{field}: {points} points from {low:g} s to {high:g} s are not strictly increasing")
    return tuple(axis)


def header_path(flavour: str, corner: str) -> str:
    try:
        return kits.for_flavour(flavour).header_path(flavour, corner)
    except kits.KitError as error:
        raise ConditionsError(str(error)) from None


def read_conditions(flavour: str, corner: str) -> Conditions:
    """the conditions of a flavour and corner from its kit's Liberty header, the supply on the kit's power rail"""
    try:
        kit = kits.for_flavour(flavour)
    except kits.KitError as error:
        raise ConditionsError(str(error)) from None
    return read_header(header_path(flavour, corner), flavour, corner, power=kit.power)


def _header_text(path: str) -> str:
    try:
        lines = []
        with (gzip.open(path, "rt") if path.endswith(".gz") else open(path)) as handle:
            for line in handle:
                if CELL_GROUP.match(line):
                    lines.append("}\n")
                    break
                lines.append(line)
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise ConditionsError(f"{path}: cannot read file: {error}") from error
    return "".join(lines)


def _merged(values) -> tuple[float, ...]:
    kept = []
    for value in sorted(values):
        if not kept or value - kept[-1] > SLEW_MERGE * kept[-1]:
            kept.append(value)
    return tuple(kept)


def _text(value) -> str:
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, WithUnit):
        return f"{_text(value.value)}{value.unit}"
    return str(int(value)) if isinstance(value, float) and value.is_integer() else str(value)


def read_header(path: str, flavour: str = "", corner: str = "", power: str = "VDD") -> Conditions:
    path = str(path)
    text = _header_text(path)
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise ConditionsError(f"{path}: library: cannot parse header: {error}") from error
    if getattr(library, "group_name", None) != "library" or not library.args:
        raise ConditionsError(f"{path}: library: no library group")

    def err(field, why):
        return ConditionsError(f"{path}: {field}: {why}")

    def one(field):
        values = library.get_attributes(field)
        if len(values) != 1:
            raise err(field, "missing" if not values else f"given {len(values)} times")
        return values[0]

    def num(field, value=None):
        value = one(field) if value is None else value
        try:
            return float(_text(value))
        except ValueError:
            raise err(field, f"not a number: {value!r}") from None

    def pct(field):
        value = num(field)
        if not 0.0 <= value <= 100.0:
            raise err(field, f"{value} is not a percentage")
        return value / 100.0

    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise err("voltage_map", f"malformed entry {entry!r}")
        voltage_map[_text(entry[0])] = num("voltage_map", entry[1])
    if power not in voltage_map:
        raise err("voltage_map", f"no {power} entry (has {', '.join(voltage_map) or 'none'})")
    supply = num("nom_voltage")
    if supply != voltage_map[power]:
        raise err("nom_voltage", f"{supply} differs from voltage_map {power} {voltage_map[power]}")

    time_text = _text(one("time_unit"))
    if time_text not in TIME_UNITS:
        raise err("time_unit", f"unsupported {time_text!r} (supported {sorted(TIME_UNITS)})")
    capacitance = one("capacitive_load_unit")
    ok = isinstance(capacitance, list) and len(capacitance) == 2
    capacitance_text = f"{_text(capacitance[0])}{_text(capacitance[1]).lower()}" if ok else _text(capacitance)
    if capacitance_text not in CAPACITANCE_UNITS:
        raise err("capacitive_load_unit", f"unsupported {capacitance_text!r} (supported {sorted(CAPACITANCE_UNITS)})")
    derate = num("slew_derate_from_library")
    time_unit = TIME_UNITS[time_text]

    max_transition = num("default_max_transition")
    if not (max_transition > 0.0 and math.isfinite(max_transition)):
        raise err("default_max_transition", f"{max_transition} is not a positive time")

    # driver waveform slews
    slews = []
    for group in library.get_groups("normalized_driver_waveform"):
        name = _text(group.args[0]) if group.args else ""
        field = f"normalized_driver_waveform({name})"
        if "index_1" not in group:
            raise err(field, "no index_1")
        try:
            index = [float(x) for x in group.get_array("index_1").flatten()]
        except Exception as error:
            raise err(field, f"bad index_1: {error}") from error
        if not index:
            raise err(field, "index_1 is empty")
        if not all(value > 0.0 and math.isfinite(value) for value in index):
            raise err(field, f"index_1 {index} holds a slew that is not a positive time")
        slews += index
    driver_slews = tuple(value * time_unit for value in _merged(slews))

    templates = {}
    for group in library.get_groups("lu_table_template"):
        name = _text(group.args[0]) if group.args else ""
        field = f"lu_table_template({name})"
        try:
            indexes = [tuple(float(x) for x in group.get_array(k).flatten())
                   if k in group else None for k in ("index_1", "index_2")]
        except Exception as error:
            raise err(field, f"bad index: {error}") from error
        if "variable_1" not in group or indexes[0] is None:
            raise err(field, "needs variable_1 and index_1")
        variable_2 = _text(group["variable_2"]) if "variable_2" in group else None
        templates[name] = Template(name, _text(group["variable_1"]), variable_2, indexes[0], indexes[1])
    if not any(t.variable_1 == "input_net_transition"
               and t.variable_2 == "total_output_net_capacitance" for t in templates.values()):
        raise err("lu_table_template", "no template of input_net_transition x "
                  "total_output_net_capacitance")

    return Conditions(
        path=path, library=_text(library.args[0]), flavour=flavour, corner=corner,
        supply=supply, temperature=num("nom_temperature"), voltage_map=voltage_map,
        input_threshold_rise=pct("input_threshold_pct_rise"),
        input_threshold_fall=pct("input_threshold_pct_fall"),
        output_threshold_rise=pct("output_threshold_pct_rise"),
        output_threshold_fall=pct("output_threshold_pct_fall"),
        slew_lower_rise=pct("slew_lower_threshold_pct_rise"),
        slew_upper_rise=pct("slew_upper_threshold_pct_rise"),
        slew_lower_fall=pct("slew_lower_threshold_pct_fall"),
        slew_upper_fall=pct("slew_upper_threshold_pct_fall"),
        slew_derate=derate,
        time_unit=time_unit, time_unit_text=time_text,
        capacitance_unit=CAPACITANCE_UNITS[capacitance_text], capacitance_unit_text=capacitance_text,
        templates=templates, max_transition=max_transition * time_unit, driver_slews=driver_slews,
        power=power)


def read_driver_waveform(path: str, shape_tolerance: float = 1e-4) -> Waveform | None:
    """the header's normalized_driver_waveform group without a driver_waveform_name, the one that serves every pin
    that names none, as a Waveform; None where the header has no such group, which stands for a straight ramp. Its
    rows must be one shape scaled by their slew, because the Waveform is one shape"""
    path = str(path)
    found = read_header(path)
    try:
        library = parse_liberty(_header_text(path))
    except Exception as error:
        raise ConditionsError(f"{path}: library: cannot parse header: {error}") from error
    groups = [group for group in library.get_groups("normalized_driver_waveform")
              if not group.get_attributes("driver_waveform_name")]
    if not groups:
        return None
    if len(groups) > 1:
        raise ConditionsError(f"{path}: normalized_driver_waveform: {len(groups)} groups without a "
                              "driver_waveform_name; one at most serves the pins that name none")
    group = groups[0]
    field = f"{path}: normalized_driver_waveform"
    try:
        slews = [float(value) for value in group.get_array("index_1").flatten()]
        levels = [float(value) for value in group.get_array("index_2").flatten()]
        rows = group.get_array("values")
    except Exception as error:
        raise ConditionsError(f"{field}: cannot read index_1, index_2 and values: {error}") from error
    if rows.shape != (len(slews), len(levels)):
        raise ConditionsError(f"{field}: values are {rows.shape[0]} x {rows.shape[1] if rows.ndim > 1 else 0}, not "
                              f"{len(slews)} x {len(levels)}")
    shapes = []
    for slew, row in zip(slews, rows):
        if not (slew > 0.0 and math.isfinite(slew)):
            raise ConditionsError(f"{field}: index_1 holds {slew}, not a positive slew")
        shapes.append([float(value) / (slew * found.slew_derate) for value in row])
    first = shapes[0]
    for slew, shape in zip(slews, shapes):
        if any(abs(a - b) > shape_tolerance * max(abs(first[-1]), 1.0) for a, b in zip(shape, first)):
            raise ConditionsError(f"{field}: the row of slew {slew:g} is not the row of slew {slews[0]:g} scaled")
    lower, upper = travel_thresholds(found)
    waveform = Waveform(tuple(levels), tuple(first))
    span = waveform.time_at(upper) - waveform.time_at(lower)
    if abs(span - 1.0) > shape_tolerance:
        raise ConditionsError(f"{field}: a row reaches from the lower to the upper slew threshold in {span:.6g} of "
                              "its slew times the derate, not in its slew")
    return waveform
