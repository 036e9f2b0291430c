import glob
import gzip
import os
import re
from dataclasses import dataclass

from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

from .errors import ObringdelayError

FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CORNERS = {"tt": "TT", "ss": "SS", "ff": "FF"}
TIME_UNITS = {"1ps": 1e-12, "1ns": 1e-9}
CAPACITANCE_UNITS = {"1ff": 1e-15, "1pf": 1e-12}
CELL_GROUP = re.compile(r"^\s*cell\s*\(")


class ConditionsError(ObringdelayError):
    pass


def split_variant(label):
    """(flavour, corner) of a variant such as R-ss"""
    flavour, _, corner = label.partition("-")
    if not corner:
        raise ConditionsError(f"variant {label}: expected FLAVOUR-CORNER, such as R-ss")
    if flavour not in FLAVOURS:
        raise ConditionsError(f"variant {label}: unknown flavour {flavour}; the flavours are {', '.join(FLAVOURS)}")
    if corner not in CORNERS:
        raise ConditionsError(f"variant {label}: unknown corner {corner}; the corners are {', '.join(CORNERS)}")
    return flavour, corner


@dataclass(frozen=True)
class Template:
    name: str
    variable_1: str
    variable_2: str | None
    index_1: tuple[float, ...]
    index_2: tuple[float, ...] | None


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


def delay_template(found: Conditions) -> Template:
    """the header's one table template of input_net_transition x total_output_net_capacitance"""
    matching = [template for template in found.templates.values()
                if (template.variable_1, template.variable_2) == ("input_net_transition",
                                                                  "total_output_net_capacitance")]
    if len(matching) != 1:
        raise ConditionsError(f"{found.path}: lu_table_template: expected one template of input_net_transition x "
                              f"total_output_net_capacitance, found {len(matching)}")
    return matching[0]


def header_path(flavour: str, corner: str, kit: str = "asap7",
                flow_home: str | None = None) -> str:
    if kit != "asap7":
        raise ConditionsError(f"kit {kit!r}: unsupported (only 'asap7')")
    for field, value, known in (("flavour", flavour, FLAVOURS), ("corner", corner, CORNERS)):
        if value not in known:
            raise ConditionsError(f"{field} {value!r}: not one of {sorted(known)}")
    home = flow_home if flow_home is not None else os.environ.get("FLOW_HOME")
    if not home:
        raise ConditionsError("FLOW_HOME: not set and no flow_home given")
    pattern = os.path.join(home, "platforms", "asap7", "lib", "NLDM",
                           f"asap7sc7p5t_INVBUF_{FLAVOURS[flavour]}_{CORNERS[corner]}_nldm_*.lib.gz")
    found = sorted(glob.glob(pattern))
    if len(found) != 1:
        raise ConditionsError(f"{pattern}: expected exactly one file, found {len(found)}")
    return found[0]


def read_conditions(flavour: str, corner: str, kit: str = "asap7",
                    flow_home: str | None = None) -> Conditions:
    return read_header(header_path(flavour, corner, kit, flow_home), flavour, corner)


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


def _text(value) -> str:
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, WithUnit):
        return f"{_text(value.value)}{value.unit}"
    return str(int(value)) if isinstance(value, float) and value.is_integer() else str(value)


def read_header(path: str, flavour: str = "", corner: str = "") -> Conditions:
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
    if "VDD" not in voltage_map:
        raise err("voltage_map", "no VDD entry")
    supply = num("nom_voltage")
    if supply != voltage_map["VDD"]:
        raise err("nom_voltage", f"{supply} differs from voltage_map VDD {voltage_map['VDD']}")

    time_text = _text(one("time_unit"))
    if time_text not in TIME_UNITS:
        raise err("time_unit", f"unsupported {time_text!r} (supported {sorted(TIME_UNITS)})")
    capacitance = one("capacitive_load_unit")
    ok = isinstance(capacitance, list) and len(capacitance) == 2
    capacitance_text = f"{_text(capacitance[0])}{_text(capacitance[1]).lower()}" if ok else _text(capacitance)
    if capacitance_text not in CAPACITANCE_UNITS:
        raise err("capacitive_load_unit", f"unsupported {capacitance_text!r} (supported {sorted(CAPACITANCE_UNITS)})")
    derate = num("slew_derate_from_library")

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
        time_unit=TIME_UNITS[time_text], time_unit_text=time_text,
        capacitance_unit=CAPACITANCE_UNITS[capacitance_text], capacitance_unit_text=capacitance_text,
        templates=templates)
