import glob
import math
import os
import re
from dataclasses import dataclass

import numpy as np
from liberty.parser import parse_liberty

from . import stage
from .conditions import delay_template
from .errors import ObringdelayError

LEF_FLAVOURS = ("R", "L", "SL")
TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
MACRO_LINE = re.compile(r"^\s*MACRO\s+(\S+)\s*$")
SIZE_LINE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$")


class LibertyError(ObringdelayError):
    pass


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple


@dataclass(frozen=True)
class Timing:
    related_pin: str
    timing_sense: str
    tables: dict
    when: str | None = None
    sdf_cond: str | None = None


@dataclass(frozen=True)
class InputPin:
    name: str
    capacitance: float
    rise_capacitance: float
    fall_capacitance: float


@dataclass(frozen=True)
class LibertyCell:
    name: str
    area: float
    inputs: tuple
    output: str
    function: str
    max_capacitance: float
    timings: tuple
    worst_ratio: float


def lef_path(flavour: str, flow_home: str | None = None) -> str:
    if flavour not in LEF_FLAVOURS:
        raise LibertyError(f"flavour {flavour!r}: not one of {list(LEF_FLAVOURS)}")
    home = flow_home if flow_home is not None else os.environ.get("FLOW_HOME")
    if not home:
        raise LibertyError("FLOW_HOME: not set and no flow_home given")
    pattern = os.path.join(home, "platforms", "asap7", "lef", f"asap7sc7p5t_28_{flavour}_1x_*.lef")
    found = sorted(glob.glob(pattern))
    if len(found) != 1:
        raise LibertyError(f"{pattern}: expected exactly one file, found {len(found)}")
    return found[0]


def read_area(lef_file: str, macro: str) -> float:
    lef_file = str(lef_file)
    try:
        with open(lef_file) as handle:
            lines = handle.readlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{lef_file}: macro {macro}: cannot read file: {error}") from error

    inside = seen = False
    for number, line in enumerate(lines, 1):
        found = MACRO_LINE.match(line)
        if found:
            inside = found.group(1) == macro
            seen = seen or inside
            continue
        if not inside:
            continue
        if line.split()[:2] == ["END", macro]:
            break
        if line.split()[:1] == ["SIZE"]:
            size = SIZE_LINE.match(line)
            try:
                width, height = float(size.group(1)), float(size.group(2))
            except (AttributeError, ValueError):
                raise LibertyError(f"{lef_file}:{number}: macro {macro}: "
                                   f"cannot read SIZE line {line.strip()!r}") from None
            if not (width > 0 and height > 0 and math.isfinite(width * height)):
                raise LibertyError(f"{lef_file}:{number}: macro {macro}: SIZE {width} BY {height} is not an area")
            return width * height

    if not seen:
        raise LibertyError(f"{lef_file}: macro {macro}: no MACRO of that name")
    raise LibertyError(f"{lef_file}: macro {macro}: no SIZE line")


def _number(value: float) -> str:
    # ten significant digits keep a read-back within 1e-9 relative and hide float noise such as 10.000000000000002
    if not math.isfinite(value):
        raise LibertyError(f"value {value!r} is not finite")
    text = f"{value:.10g}"
    return "0" if text == "-0" else text


def _numbers(values, unit: float) -> str:
    return ", ".join(_number(value / unit) for value in values)


def _plain(text: str, what: str) -> str:
    if not text or any(mark in text for mark in '"\\\n'):
        raise LibertyError(f"{what} {text!r}: empty or holds a quote, backslash or newline")
    return text


def _operating_name(conditions) -> str:
    def part(value):
        return _number(value).replace("-", "M").replace(".", "P")
    return f"PVT_{part(conditions.supply)}V_{part(conditions.temperature)}C"


def template_name(table: Table) -> str:
    return f"delay_template_{len(table.index_1)}x{len(table.index_2)}"


def size_templates(tables) -> dict:
    """{template name: the first table of that size}, in order of size"""
    found = {}
    for table in tables:
        found.setdefault(template_name(table), table)
    return dict(sorted(found.items(), key=lambda item: (len(item[1].index_1), len(item[1].index_2))))


def header_text(conditions, library_name: str, generator: str, tables=()) -> str:
    _plain(library_name, "library name")
    _plain(generator, "generator")
    for rail in ("VDD", "VSS"):
        if rail not in conditions.voltage_map:
            raise LibertyError(f"{conditions.path}: voltage_map has no {rail}")
    template = delay_template(conditions)
    capacitance = re.fullmatch(r"(\d+)([a-z]+)", conditions.capacitance_unit_text)
    if not capacitance:
        raise LibertyError(f"capacitance unit {conditions.capacitance_unit_text!r}: not a number and a unit")
    operating = _operating_name(conditions)

    def percent(value):
        return _number(100.0 * value)

    lines = [
        f"library ({library_name}) {{",
        f'  comment : "Generated by {generator}";',
        "  delay_model : table_lookup;",
        f'  time_unit : "{conditions.time_unit_text}";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1pW";',
        f"  capacitive_load_unit ({capacitance.group(1)},{capacitance.group(2)});",
    ]
    lines += [f"  voltage_map ({name}, {_number(volts)});" for name, volts in conditions.voltage_map.items()]
    lines += [
        f"  input_threshold_pct_rise : {percent(conditions.input_threshold_rise)};",
        f"  input_threshold_pct_fall : {percent(conditions.input_threshold_fall)};",
        f"  output_threshold_pct_rise : {percent(conditions.output_threshold_rise)};",
        f"  output_threshold_pct_fall : {percent(conditions.output_threshold_fall)};",
        f"  slew_lower_threshold_pct_rise : {percent(conditions.slew_lower_rise)};",
        f"  slew_upper_threshold_pct_rise : {percent(conditions.slew_upper_rise)};",
        f"  slew_lower_threshold_pct_fall : {percent(conditions.slew_lower_fall)};",
        f"  slew_upper_threshold_pct_fall : {percent(conditions.slew_upper_fall)};",
        f"  slew_derate_from_library : {_number(conditions.slew_derate)};",
        "  nom_process : 1;",
        f"  nom_temperature : {_number(conditions.temperature)};",
        f"  nom_voltage : {_number(conditions.supply)};",
        f"  operating_conditions ({operating}) {{",
        "    process : 1;",
        f"    temperature : {_number(conditions.temperature)};",
        f"    voltage : {_number(conditions.supply)};",
        "  }",
        f"  default_operating_conditions : {operating};",
        f"  default_max_transition : {_number(max(template.index_1))};",
    ]
    # abc aborts on a table whose size differs from its template's, so every size has a template of its own
    for name, table in size_templates(tables).items():
        lines += [
            f"  lu_table_template ({name}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{_numbers(table.index_1, conditions.time_unit)}");',
            f'    index_2 ("{_numbers(table.index_2, conditions.capacitance_unit)}");',
            "  }",
        ]
    return "\n".join(lines) + "\n"


def _check_table(table: Table, where: str) -> None:
    for name, index in (("index_1", table.index_1), ("index_2", table.index_2)):
        if len(index) < 2 or any(not b > a for a, b in zip(index, index[1:])):
            raise LibertyError(f"{where}: {name} must hold two or more strictly increasing values")
    if len(table.values) != len(table.index_1) or any(len(row) != len(table.index_2) for row in table.values):
        raise LibertyError(f"{where}: values are not {len(table.index_1)} x {len(table.index_2)}")
    if not all(math.isfinite(value) for row in table.values for value in row):
        raise LibertyError(f"{where}: a value is not finite")


def _table_lines(kind: str, table: Table, conditions) -> list:
    rows = [f'            "{_numbers(row, conditions.time_unit)}"' for row in table.values]
    return [
        f"        {kind} ({template_name(table)}) {{",
        f'          index_1 ("{_numbers(table.index_1, conditions.time_unit)}");',
        f'          index_2 ("{_numbers(table.index_2, conditions.capacitance_unit)}");',
        "          values ( \\",
        ", \\\n".join(rows) + " \\",
        "          );",
        "        }",
    ]


def cell_text(cell: LibertyCell, conditions) -> str:
    ratio = cell.worst_ratio
    if not (math.isfinite(ratio) and ratio <= 1.0):
        raise LibertyError(f"cell {cell.name}: worst error ratio {ratio} over its allowance, not written")
    _plain(cell.name, "cell name")
    _plain(cell.function, f"cell {cell.name}: function")
    sizes = [("area", cell.area), ("max_capacitance", cell.max_capacitance)]
    sizes += [(f"pin {pin.name} {field}", getattr(pin, field)) for pin in cell.inputs
              for field in ("capacitance", "rise_capacitance", "fall_capacitance")]
    for what, value in sizes:
        if not (math.isfinite(value) and value > 0):
            raise LibertyError(f"cell {cell.name}: {what} {value} is not a positive number")
    names = [pin.name for pin in cell.inputs]
    farad = conditions.capacitance_unit

    lines = [
        f"  cell ({cell.name}) {{",
        f"    area : {_number(cell.area)};",
        "    pg_pin (VDD) {",
        "      voltage_name : VDD;",
        "      pg_type : primary_power;",
        "    }",
        "    pg_pin (VSS) {",
        "      voltage_name : VSS;",
        "      pg_type : primary_ground;",
        "    }",
    ]

    # inputs
    for pin in cell.inputs:
        lines += [
            f"    pin ({pin.name}) {{",
            "      direction : input;",
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
            f"      capacitance : {_number(pin.capacitance / farad)};",
            f"      rise_capacitance : {_number(pin.rise_capacitance / farad)};",
            f"      fall_capacitance : {_number(pin.fall_capacitance / farad)};",
            "    }",
        ]

    # output and its arcs
    lines += [
        f"    pin ({cell.output}) {{",
        "      direction : output;",
        "      related_power_pin : VDD;",
        "      related_ground_pin : VSS;",
        f'      function : "{cell.function}";',
        f"      max_capacitance : {_number(cell.max_capacitance / farad)};",
    ]
    for timing in cell.timings:
        where = f"cell {cell.name}: arc {timing.related_pin}"
        if timing.related_pin not in names:
            raise LibertyError(f"{where}: not an input of the cell ({', '.join(names)})")
        if timing.timing_sense not in TIMING_SENSES:
            raise LibertyError(f"{where}: timing_sense {timing.timing_sense!r} is not one of {list(TIMING_SENSES)}")
        if set(timing.tables) != set(TABLE_KINDS):
            raise LibertyError(f"{where}: tables {sorted(timing.tables)} are not {list(TABLE_KINDS)}")
        lines += [
            "      timing () {",
            f'        related_pin : "{timing.related_pin}";',
            f"        timing_sense : {timing.timing_sense};",
            "        timing_type : combinational;",
        ]
        if timing.when is not None:
            lines += [f'        when : "{_plain(timing.when, f"{where}: when")}";',
                      f'        sdf_cond : "{_plain(timing.sdf_cond or "", f"{where}: sdf_cond")}";']
        for kind in TABLE_KINDS:
            _check_table(timing.tables[kind], f"{where}: {kind}")
            lines += _table_lines(kind, timing.tables[kind], conditions)
        lines.append("      }")
    lines += ["    }", "  }"]
    return "\n".join(lines) + "\n"


def cell_tables(cells):
    return [timing.tables[kind] for cell in cells for timing in cell.timings for kind in TABLE_KINDS]


def library_text(conditions, library_name, generator, cells) -> str:
    return (header_text(conditions, library_name, generator, cell_tables(cells))
            + "".join(cell_text(cell, conditions) for cell in cells) + "}\n")


def bilinear(index_1, index_2, values, slews, loads):
    """table lookup as an NLDM reader does it, on a grid of slews x loads inside the table"""
    index_1, index_2 = np.asarray(index_1, dtype=float), np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    slews, loads = np.atleast_1d(np.asarray(slews, dtype=float)), np.atleast_1d(np.asarray(loads, dtype=float))
    if (slews.min() < index_1[0] or slews.max() > index_1[-1] or loads.min() < index_2[0]
            or loads.max() > index_2[-1]):
        raise LibertyError("a lookup outside the table")
    row = np.clip(np.searchsorted(index_1, slews, side="right") - 1, 0, len(index_1) - 2)
    column = np.clip(np.searchsorted(index_2, loads, side="right") - 1, 0, len(index_2) - 2)
    x = ((slews - index_1[row]) / (index_1[row + 1] - index_1[row]))[:, None]
    y = ((loads - index_2[column]) / (index_2[column + 1] - index_2[column]))[None, :]
    low_low = values[row][:, column]
    low_high = values[row][:, column + 1]
    high_low = values[row + 1][:, column]
    high_high = values[row + 1][:, column + 1]
    return (1 - x) * (1 - y) * low_low + (1 - x) * y * low_high + x * (1 - y) * high_low + x * y * high_high


def library_cells(liberty_path):
    """({cell name: {(related pin, when or None): {table kind: Table}}}, {cell name: {input pin: capacitance}})
    of a written library, in seconds and farads"""
    try:
        with open(liberty_path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{liberty_path}: cannot open the library: {getattr(error, 'strerror', None) or error}")
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{liberty_path}: cannot read the library: {' '.join(str(error).split())}")
    time_scale = {"1ps": 1e-12, "1ns": 1e-9}.get(str(library["time_unit"]).strip('"'))
    if time_scale is None:
        raise LibertyError(f"{liberty_path}: time_unit {library['time_unit']} is neither 1ps nor 1ns")
    load = library["capacitive_load_unit"]
    farad = {"ff": 1e-15, "pf": 1e-12}.get(str(load[1]).lower())
    if farad is None:
        raise LibertyError(f"{liberty_path}: capacitive_load_unit {load} is neither in ff nor in pf")
    farad *= float(load[0])
    found, capacitance = {}, {}
    for cell in library.get_groups("cell"):
        groups, pins = {}, {}
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]) == "input":
                pins[str(pin.args[0])] = float(pin["capacitance"]) * farad
            for timing in pin.get_groups("timing"):
                when = timing["when"]
                key = (str(timing["related_pin"]).strip('"'), None if when is None else str(when).strip('"'))
                tables = {}
                for kind in TABLE_KINDS:
                    group = timing.get_groups(kind)
                    if len(group) != 1:
                        raise LibertyError(f"{liberty_path}: {cell.args[0]} {key}: {len(group)} {kind} tables")
                    index_1 = tuple(float(value) * time_scale for value in group[0].get_array("index_1")[0])
                    index_2 = tuple(float(value) * farad for value in group[0].get_array("index_2")[0])
                    values = tuple(tuple(float(value) * time_scale for value in row)
                                   for row in group[0].get_array("values"))
                    tables[kind] = Table(index_1, index_2, values)
                if key in groups:
                    raise LibertyError(f"{liberty_path}: {cell.args[0]} holds two timing groups {key}")
                groups[key] = tables
        found[str(cell.args[0])] = groups
        capacitance[str(cell.args[0])] = pins
    return found, capacitance


def lookup(table, slew, load):
    return float(bilinear(table.index_1, table.index_2, table.values, [slew], [load])[0, 0])


def table_changes(before, after, share):
    """(entries, apart): every entry of after at an index point that before's table holds too, against that entry,
    with its ratio to share, and the count of entries at points that only one of the two tables holds, which a
    lookup would judge by its interpolation and not by the runs; before and after as library_cells gives them, with
    the same cells and timing groups"""
    if set(before) != set(after):
        raise LibertyError(f"the libraries hold different cells: {sorted(set(before) ^ set(after))}")
    entries, apart = [], 0
    for cell, groups in after.items():
        if set(groups) != set(before[cell]):
            raise LibertyError(f"{cell}: the libraries hold different timing groups: "
                           f"{sorted(set(groups) ^ set(before[cell]), key=str)}")
        for key, tables in groups.items():
            for kind, table in tables.items():
                old = before[cell][key][kind]
                rows = common_points(old.index_1, table.index_1)
                columns = common_points(old.index_2, table.index_2)
                apart += (len(table.index_1) * len(table.index_2) + len(old.index_1) * len(old.index_2)
                          - 2 * len(rows) * len(columns))
                for old_row, row in rows:
                    for old_column, column in columns:
                        new, previous = table.values[row][column], old.values[old_row][old_column]
                        entries.append({"cell": cell, "pin": key[0], "when": key[1], "table": kind,
                                        "slew": table.index_1[row], "load": table.index_2[column],
                                        "measured": previous, "predicted": new,
                                        "ratio": float(stage.ratios(new, previous, share))})
    if not entries:
        raise LibertyError("the libraries hold no table entry at a common point")
    return entries, apart


def common_points(first, second):
    """(position in first, position in second) of the index values that both hold, to ten significant digits"""
    places = {f"{value:.9e}": position for position, value in enumerate(first)}
    return [(places[f"{value:.9e}"], position) for position, value in enumerate(second)
            if f"{value:.9e}" in places]
