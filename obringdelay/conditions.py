"""Operating conditions from the header (before the first cell group) of a shipped
NLDM Liberty file. Nothing is typed in: every value comes from the file."""
import glob, gzip, os, re
from dataclasses import dataclass

from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CORNERS = {"tt": "TT", "ss": "SS", "ff": "FF"}
TIME_UNITS = {"1ps": 1e-12, "1ns": 1e-9}
CAP_UNITS = {"1ff": 1e-15, "1pf": 1e-12}
_CELL = re.compile(r"^\s*cell\s*\(")


class ConditionsError(Exception):
    """A header cannot be found or read; the message names the file and field."""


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


def header_path(flavour: str, corner: str, kit: str = "asap7",
                flow_home: str | None = None) -> str:
    """The one NLDM INVBUF Liberty of `kit` for a flavour and corner."""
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
    """Conditions of the shipped INVBUF header for a flavour and corner."""
    return read_header(header_path(flavour, corner, kit, flow_home), flavour, corner)


def _header_text(path: str) -> str:
    """Text up to the first cell group, with the library group closed."""
    try:
        lines = []
        with (gzip.open(path, "rt") if path.endswith(".gz") else open(path)) as fh:
            for line in fh:
                if _CELL.match(line):
                    lines.append("}\n")
                    break
                lines.append(line)
    except (OSError, EOFError, UnicodeDecodeError) as exc:
        raise ConditionsError(f"{path}: cannot read file: {exc}") from exc
    return "".join(lines)


def _text(value) -> str:
    """A parsed value as written: unquoted string, "1ps" for 1ps, "1" for 1.0."""
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, WithUnit):
        return f"{_text(value.value)}{value.unit}"
    return str(int(value)) if isinstance(value, float) and value.is_integer() else str(value)


def read_header(path: str, flavour: str = "", corner: str = "") -> Conditions:
    """Parse the header of one Liberty file (gzip or plain text)."""
    path = str(path)
    text = _header_text(path)
    try:
        lib = parse_liberty(text)
    except Exception as exc:  # liberty-parser raises several types
        raise ConditionsError(f"{path}: library: cannot parse header: {exc}") from exc
    if getattr(lib, "group_name", None) != "library" or not lib.args:
        raise ConditionsError(f"{path}: library: no library group")

    def err(field, why):
        return ConditionsError(f"{path}: {field}: {why}")

    def one(field):
        values = lib.get_attributes(field)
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

    vmap = {}
    for entry in lib.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise err("voltage_map", f"malformed entry {entry!r}")
        vmap[_text(entry[0])] = num("voltage_map", entry[1])
    if "VDD" not in vmap:
        raise err("voltage_map", "no VDD entry")
    supply = num("nom_voltage")
    if supply != vmap["VDD"]:
        raise err("nom_voltage", f"{supply} differs from voltage_map VDD {vmap['VDD']}")

    time_text = _text(one("time_unit"))
    if time_text not in TIME_UNITS:
        raise err("time_unit", f"unsupported {time_text!r} (supported {sorted(TIME_UNITS)})")
    cap = one("capacitive_load_unit")
    ok = isinstance(cap, list) and len(cap) == 2
    cap_text = f"{_text(cap[0])}{_text(cap[1]).lower()}" if ok else _text(cap)
    if cap_text not in CAP_UNITS:
        raise err("capacitive_load_unit", f"unsupported {cap_text!r} (supported {sorted(CAP_UNITS)})")
    derate = num("slew_derate_from_library")

    templates = {}
    for group in lib.get_groups("lu_table_template"):
        name = _text(group.args[0]) if group.args else ""
        field = f"lu_table_template({name})"
        try:
            idx = [tuple(float(x) for x in group.get_array(k).flatten())
                   if k in group else None for k in ("index_1", "index_2")]
        except Exception as exc:
            raise err(field, f"bad index: {exc}") from exc
        if "variable_1" not in group or idx[0] is None:
            raise err(field, "needs variable_1 and index_1")
        var2 = _text(group["variable_2"]) if "variable_2" in group else None
        templates[name] = Template(name, _text(group["variable_1"]), var2, idx[0], idx[1])
    if not any(t.variable_1 == "input_net_transition"
               and t.variable_2 == "total_output_net_capacitance" for t in templates.values()):
        raise err("lu_table_template", "no template of input_net_transition x "
                  "total_output_net_capacitance")

    return Conditions(
        path=path, library=_text(lib.args[0]), flavour=flavour, corner=corner,
        supply=supply, temperature=num("nom_temperature"), voltage_map=vmap,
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
        capacitance_unit=CAP_UNITS[cap_text], capacitance_unit_text=cap_text,
        templates=templates)
