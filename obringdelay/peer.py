import json
import os
import re
import subprocess
import time
from dataclasses import dataclass, field

import numpy as np
from liberty.parser import parse_liberty

from . import arcs, cells, conditions, context, flow, liberty, library, netlists, params, simulate
from .errors import ObringdelayError

MODES = ("ngspice-shared", "ngspice-subprocess")
CELLS = ("INVx2", "NAND2xp5")
CONFIG = "charlib.yml"
LOG = "charlib.txt"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TIME_UNITS = {"1ps": "ps", "1ns": "ns"}
CAPACITANCE_UNITS = {"1ff": "fF", "1pf": "pF"}
SCALES = {"ps": 1e-12, "ns": 1e-9, "fF": 1e-15, "pF": 1e-12}
STARTED = "Searching for YAML files in"
TRACEBACK = "Traceback (most recent call last):"
WRITTEN = re.compile(r"^Results written to (\S.*)$", re.MULTILINE)
EXIT = re.compile(r"^\$ exit (\S+) after", re.MULTILINE)
COLOUR = re.compile(r"\x1b\[[0-9;]*m")
LEAD_LINES = 3
FRAMES = 6
MESSAGE_LINES = 4
TAIL_LINES = 6


class PeerError(ObringdelayError):
    pass


@dataclass
class Outcome:
    cell: str
    mode: str
    ran: bool
    error: str = ""
    tail: list = field(default_factory=list)
    delay_points: int = 0
    module: str = "not shown"
    tables: dict = field(default_factory=dict)
    seconds: float | None = None
    command: str = ""


def peer_folder(*parts):
    return context.build_folder("peer", *parts)


# netlist with the cell first

def blocks(text):
    """{subcircuit name: its lines}, in the order of the text"""
    found = {}
    name = None
    for line in text.splitlines():
        match = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            if name is not None:
                raise PeerError(f"subcircuit {name} has no .ends before {match.group(1)}")
            name = match.group(1)
            found[name] = []
        if name is not None:
            found[name].append(line)
            if re.match(r"\.ends\b", line, re.IGNORECASE):
                name = None
        elif line.strip() and not line.startswith("*"):
            raise PeerError(f"line outside any subcircuit: {line}")
    if name is not None:
        raise PeerError(f"subcircuit {name} has no .ends")
    return found


def top_first(text, top):
    # charlib takes the first .subckt line that holds the cell name, and the parasitic
    # subcircuits (PM_INVx2_ASAP7_75t_R%A) hold it too, so the cell must lead
    found = blocks(text)
    if top not in found:
        raise PeerError(f"no subcircuit {top}")
    order = [top] + [name for name in found if name != top]
    return "\n\n".join("\n".join(found[name]) for name in order) + "\n"


# charlib configuration

def charlib_function(cell):
    """the cell's function as charlib reads it, such as Y=!(A&B)"""
    if "'" in cell.function:
        raise PeerError(f"{cell.name}: function {cell.function!r} uses a postfix negation, which charlib lacks")
    expression = re.sub(r"\s+", "", cell.function).replace("*", "&").replace("+", "|")
    return f"{cell.output}={expression}"


def same(found, first, second, what):
    if abs(first - second) > 1e-9:
        raise PeerError(f"{found.path}: charlib takes one {what}, the header gives {first:g} and {second:g}")
    return first


def thresholds(found):
    """charlib's logic thresholds as shares of the supply"""
    delay = same(found, found.input_threshold_rise, found.input_threshold_fall, "input threshold for both edges")
    same(found, found.output_threshold_rise, found.output_threshold_fall, "output threshold for both edges")
    same(found, delay, found.output_threshold_rise, "threshold for input and output")
    low = same(found, found.slew_lower_rise, found.slew_lower_fall, "lower slew threshold for both edges")
    high = same(found, found.slew_upper_rise, found.slew_upper_fall, "upper slew threshold for both edges")
    return {"low": low, "high": high, "low_to_high": delay, "high_to_low": delay}


def units(found):
    time_unit = TIME_UNITS.get(found.time_unit_text.lower())
    capacitance_unit = CAPACITANCE_UNITS.get(found.capacitance_unit_text.lower())
    if time_unit is None or capacitance_unit is None:
        raise PeerError(f"{found.path}: units {found.time_unit_text} and {found.capacitance_unit_text} have no "
                        "charlib form")
    return time_unit, capacitance_unit


def peer_axes(found, drive):
    """charlib's slews (0 to 100% ramps) and loads, in the header's units"""
    slews, loads = arcs.axes(found, drive)
    ramps = [arcs.ramp(found, slew, "rise") for slew in slews]
    if any(abs(arcs.ramp(found, slew, "fall") - ramp) > 1e-18 for slew, ramp in zip(slews, ramps)):
        raise PeerError(f"{found.path}: rising and falling ramps differ, and charlib has one slew axis")
    return ([round(ramp / found.time_unit, 9) for ramp in ramps],
            [round(load / found.capacitance_unit, 9) for load in loads])


def osdi_entry(path):
    return f".control\npre_osdi {path}\n.endc\n"


def write_config(cell_name, flavour, corner, folder, mode, found=None):
    """the cell's own netlist, a models entry that loads the osdi module and charlib's configuration, all in
    folder; returns the configuration"""
    if mode not in MODES:
        raise PeerError(f"simulator mode {mode!r}: expected one of {', '.join(MODES)}")
    found = found or conditions.read_conditions(flavour, corner)
    levels = thresholds(found)
    full_name = netlists.cell_name(cell_name, flavour)
    text = top_first(netlists.prepare_cell(cell_name, flavour), full_name)
    cell = cells.load(cell_name, flavour, text)
    time_unit, capacitance_unit = units(found)
    slews, loads = peer_axes(found, cell.drive)

    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, f"{full_name}.sp")
    osdi = os.path.join(folder, "osdi.sp")
    with open(netlist, "w") as handle:
        handle.write(text)
    with open(osdi, "w") as handle:
        handle.write(osdi_entry(simulate.osdi_module()))

    config = {
        "settings": {
            "lib_name": f"charlib_{cell_name}_{flavour}_{corner}",
            "simulator": mode,
            "results_dir": os.path.join(folder, "results"),
            "debug_dir": os.path.join(folder, "debug"),
            "units": {"time": time_unit, "voltage": "V", "capacitive_load": capacitance_unit},
            "named_nodes": {"vdd": {"name": "VDD", "voltage": found.supply},
                            "vss": {"name": "VSS", "voltage": 0.0}},
            "logic_thresholds": levels,
            "temperature": found.temperature,
            "nom_voltage": found.supply,
            "nom_temperature": found.temperature,
            "cell_defaults": {"models": [osdi, simulate.model_card(corner)], "slews": slews, "loads": loads,
                              "plots": "none"},
        },
        "cells": {
            full_name: {"netlist": netlist, "inputs": list(cell.inputs), "outputs": [cell.output],
                        "functions": [charlib_function(cell)]},
        },
    }
    # json is yaml too, and keeps every number as written
    with open(os.path.join(folder, CONFIG), "w") as handle:
        json.dump(config, handle, indent=2)
        handle.write("\n")
    return config


def read_config(folder):
    path = os.path.join(folder, CONFIG)
    try:
        with open(path) as handle:
            config = json.load(handle)
    except FileNotFoundError:
        raise PeerError(f"{path}: charlib configuration not found")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PeerError(f"{path}: cannot read the charlib configuration: {error}")
    try:
        settings = config["settings"]
        (name, cell), = config["cells"].items()
        slews = [float(value) for value in settings["cell_defaults"]["slews"]]
        loads = [float(value) for value in settings["cell_defaults"]["loads"]]
        time_unit, capacitance_unit = settings["units"]["time"], settings["units"]["capacitive_load"]
        found = {"cell": name, "mode": settings["simulator"], "slews": slews, "loads": loads,
                 "time_unit": SCALES[time_unit], "capacitance_unit": SCALES[capacitance_unit],
                 "netlist": cell["netlist"]}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise PeerError(f"{path}: not a charlib configuration of one cell: {error!r}")
    if not slews or not loads:
        raise PeerError(f"{path}: empty slew or load axis")
    return found


# running charlib

def charlib_command(python, folder):
    script = os.path.join(os.path.dirname(os.path.abspath(python)), "charlib")
    if not os.path.isfile(script):
        raise PeerError(f"{script}: charlib is not installed beside {python}, which make peer-setup does")
    return [script, "run", folder]


def run_charlib(python, folder):
    """charlib on the configuration in folder, its output and errors in folder/charlib.txt; returns the log,
    the wall time in seconds and the command"""
    folder = os.path.abspath(folder)
    command = charlib_command(python, folder)
    log = os.path.join(folder, LOG)
    environment = {**os.environ, "PYTHONUNBUFFERED": "1", "MPLBACKEND": "Agg"}
    start = time.perf_counter()
    with open(log, "w") as handle:
        code = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=environment).returncode
    seconds = time.perf_counter() - start
    with open(log, "a") as handle:
        handle.write(f"\n$ exit {code} after {seconds:.1f} s\n")
    return log, seconds, " ".join(os.path.relpath(part) if os.path.isabs(part) else part for part in command)


# reading charlib's output

def traceback_tail(lines):
    """the exception line of the last traceback, and the output just before it with the traceback's last frames,
    without the quoted source lines"""
    starts = [index for index, line in enumerate(lines) if line.startswith(TRACEBACK)]
    if not starts:
        return None, []
    before = [line for line in lines[:starts[-1]] if line.strip() and not line[0].isspace()][-LEAD_LINES:]
    body = lines[starts[-1] + 1:]
    ending = next((index for index, line in enumerate(body) if line and not line[0].isspace()), None)
    if ending is None or not re.match(r"[A-Za-z_][\w.]*(:|$)", body[ending]):
        raise PeerError("the last traceback ends without an exception line")
    frames = [line for line in body[:ending] if line.startswith("  File ")]
    message = []
    for line in body[ending:ending + MESSAGE_LINES]:
        if EXIT.match(line) or not line.strip():
            break
        message.append(line)
    return body[ending], before + [TRACEBACK] + frames[-FRAMES:] + message


def charlib_tables(path):
    """{(related pin, table): (index_1, index_2, values)} of charlib's library, in its own units"""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise PeerError(f"{path}: charlib's library not found")
    try:
        written = parse_liberty(text)
        tables = {}
        for cell in written.get_groups("cell"):
            for pin in cell.get_groups("pin"):
                for timing in pin.get_groups("timing"):
                    related = str(timing["related_pin"]).strip('"')
                    for kind in TABLES:
                        for group in timing.get_groups(kind):
                            index_1 = [float(value) for value in group.get_array("index_1")[0]]
                            index_2 = [float(value) for value in group.get_array("index_2")[0]]
                            values = np.asarray(group.get_array("values"), dtype=float)
                            tables[(related, kind)] = (index_1, index_2,
                                                       values.reshape(len(index_1), len(index_2)).tolist())
    except Exception as error:
        raise PeerError(f"{path}: cannot read charlib's library: {' '.join(str(error).split())}")
    return tables


def module_state(text):
    if "unknown model type" in text.lower() or "could not find a valid modelname" in text.lower():
        return "no"
    # ngspice reports the bsim-cmg cards' unused parameters only once the osdi model type is known
    if "bsimcmg_va" in text and "unrecognized parameter" in text:
        return "yes"
    return "not shown"


def read_log(path, cell, mode):
    """one charlib run as tables, or as not run with the exact error"""
    try:
        with open(path) as handle:
            # paths inside the project are written from its root, so the report names no machine's folders
            text = COLOUR.sub("", handle.read()).replace(os.getcwd() + os.sep, "")
    except FileNotFoundError:
        raise PeerError(f"{path}: charlib log not found")
    except UnicodeDecodeError as error:
        raise PeerError(f"{path}: charlib log is not text: {error}")
    if STARTED not in text:
        raise PeerError(f"{path}: not a charlib log, no line starts '{STARTED}'")
    lines = text.splitlines()
    points = sum(1 for line in lines if line.startswith("Running delay "))
    module = module_state(text)
    try:
        error, tail = traceback_tail(lines)
    except PeerError as failure:
        raise PeerError(f"{path}: {failure}")
    if error is not None:
        return Outcome(cell, mode, False, error, tail, points, module)
    written = WRITTEN.findall(text)
    if not written:
        why = "charlib stopped without a library and without a traceback"
        rest = [line for line in lines if line.strip()][-TAIL_LINES:]
        return Outcome(cell, mode, False, why, rest, points, module)
    tables = charlib_tables(written[-1].strip())
    missing = [kind for kind in TABLES if not any(key[1] == kind for key in tables)]
    if missing:
        return Outcome(cell, mode, False, f"charlib's library holds no {', '.join(missing)} table", [], points,
                       module)
    return Outcome(cell, mode, True, delay_points=points, module=module, tables=tables)


# comparison with our library

def inside(values, index):
    # a point that lands on a table end but for rounding is moved onto it, so the lookup stays inside
    low, high = index[0], index[-1]
    tolerance = 1e-9 * (high - low)
    return np.where(np.abs(values - low) < tolerance, low, np.where(np.abs(values - high) < tolerance, high, values))


def compare(outcome, config, found, ours):
    """per charlib table, the largest difference against ours at equal 10 to 90% input times, where it lies
    and the largest relative difference; ours as liberty.library_cells gives them"""
    groups = ours.get(config["cell"])
    if groups is None:
        raise PeerError(f"{config['cell']}: not in our library")
    span = (found.slew_upper_rise - found.slew_lower_rise) / found.slew_derate
    rows = []
    for (related, kind), (index_1, index_2, values) in sorted(outcome.tables.items()):
        if (related, None) not in groups:
            raise PeerError(f"{config['cell']}: our library has no timing group of pin {related} without when")
        table = groups[(related, None)][kind]
        slews = inside(np.asarray(index_1) * config["time_unit"] * span, table.index_1)
        loads = inside(np.asarray(index_2) * config["capacitance_unit"], table.index_2)
        theirs = np.asarray(values) * config["time_unit"]
        if kind.endswith("transition"):
            theirs = theirs / found.slew_derate
        mine = liberty.bilinear(table.index_1, table.index_2, table.values, slews, loads)
        difference = theirs - mine
        row, column = np.unravel_index(np.argmax(np.abs(difference)), difference.shape)
        rows.append({"pin": related, "table": kind, "points": int(difference.size),
                     "difference": float(difference[row, column]), "slew": float(slews[row]),
                     "load": float(loads[column]), "relative": float((np.abs(difference) / np.abs(mine)).max())})
    return rows


def time_ours(flavour, corner, names, jobs=None):
    """wall time of our arc runs of the named cells, from the stage fits of the last characterise, with no cache"""
    data = params.read(flow.params_path(flavour, corner))
    found = conditions.read_conditions(flavour, corner)
    card = simulate.model_card(corner)
    netlist = os.path.abspath(netlists.write_cells(names, flavour, peer_folder("ours"), "cells"))
    variant = context.Context(flavour, corner, found, f".include {card}\n.temp {found.temperature:g}", netlist,
                              (card, netlist), netlists.cell_name(context.CELL, flavour),
                              peer_folder("ours", "runs"), None, jobs)
    with open(netlist) as handle:
        kit_cells = cells.load_all(flavour, handle.read(), names)
    pins = data["pins"]
    lightest = min(pin["capacitance"] for cell_pins in pins.values() for pin in cell_pins.values())
    start = time.perf_counter()
    grids = arcs.template_grids(variant.conditions, kit_cells, lightest)
    arcs.characterise_arcs(variant, kit_cells, grids,
                           arcs.effort_guesses(kit_cells, data["effort"]["tau"], pins[context.CELL]["A"]["capacitance"]),
                           liberty.Table, arcs.template_bands(variant.conditions, kit_cells, grids))
    return time.perf_counter() - start


# report

def report_lines(outcomes, commit, command, comparisons=None, ours_seconds=None):
    if not outcomes:
        raise PeerError("no charlib run to report")
    comparisons = comparisons or {}
    ran = [outcome for outcome in outcomes if outcome.ran]
    lines = ["# CharLib as a peer", ""]
    lines.append("CharLib 1.0.0 characterises INVx2 and NAND2xp5 at the flavour and corner of our library, on the "
                 "kit's prepared netlists and the same model card, with the BSIM-CMG module loaded by `pre_osdi` "
                 "from a models entry. It runs in an environment of its own with PySpice 1.5, the nearest served "
                 "package to the modified PySpice that its README names. Its input ramps run from 0 to 100% of "
                 "the supply over the slew index, so its slew axis is the header's index divided by the 10 to 90% "
                 "span, and its tables are compared with ours at equal 10 to 90% input times where a run gives "
                 "them. Each cell is run once in each simulator mode below, in a CharLib process of its own.")
    lines.append("")
    note = ", from a work tree with uncommitted changes" if commit.endswith("-dirty") else ""
    lines.append(f"Made by `{command}` at commit {commit}{note}. This run is not part of CI.")
    lines.append("")
    lines.append("## Runs")
    lines.append("")
    lines.append("| mode | cell | outcome | delay points started | BSIM-CMG module loaded | wall time |")
    lines.append("|---|---|---|---|---|---|")
    for outcome in outcomes:
        seconds = "" if outcome.seconds is None else f"{outcome.seconds:.1f} s"
        lines.append(f"| {outcome.mode} | {outcome.cell} | {'ran' if outcome.ran else 'not run'} | "
                     f"{outcome.delay_points} | {outcome.module} | {seconds} |")
    lines.append("")
    hidden = " In subprocess mode PySpice does not pass those messages on." if any(
        outcome.module == "not shown" and outcome.mode == "ngspice-subprocess" for outcome in outcomes) else ""
    lines.append("The module counts as loaded where ngspice's messages in CharLib's output show the BSIM-CMG cards "
                 f"read as OSDI models.{hidden}")
    lines.append("")
    for outcome in outcomes:
        if outcome.ran:
            continue
        lines.append(f"### {outcome.mode}, {outcome.cell}")
        lines.append("")
        lines.append(f"CharLib stopped with `{outcome.error}`. The command was `{outcome.command}`, and the end of "
                     "its output, without the quoted source lines, reads:")
        lines.append("")
        lines.append("```")
        lines.extend(outcome.tail)
        lines.append("```")
        lines.append("")
    lines.append("## Comparison")
    lines.append("")
    if not ran:
        lines.append("Not run, because no CharLib run gave tables.")
        return lines
    lines.append("Each row gives the largest difference of CharLib minus ours over a table's points, where it lies "
                 "(10 to 90% input time and load) and the largest relative difference.")
    lines.append("")
    lines.append("| mode | cell | pin | table | points | largest difference | at | largest relative |")
    lines.append("|---|---|---|---|---|---|---|---|")
    for outcome in ran:
        for row in comparisons.get((outcome.mode, outcome.cell), []):
            lines.append(f"| {outcome.mode} | {outcome.cell} | {row['pin']} | {row['table']} | {row['points']} | "
                         f"{row['difference'] * 1e12:+.3f} ps | {row['slew'] * 1e12:g} ps, "
                         f"{row['load'] * 1e15:g} fF | {row['relative'] * 100:.2f}% |")
    if ours_seconds is not None:
        lines.append("")
        lines.append("Both were timed in this run on the same two cells. CharLib runs one simulation at a time, "
                     "and our arc runs use every core that the run was given.")
        lines.append("")
        lines.append("| characteriser | wall time |")
        lines.append("|---|---|")
        lines.append(f"| ours, arc runs with their unseen points and settings check | {ours_seconds:.1f} s |")
        for mode in MODES:
            spent = [outcome.seconds for outcome in ran if outcome.mode == mode and outcome.seconds is not None]
            if len(spent) == len({outcome.cell for outcome in outcomes}):
                lines.append(f"| CharLib, {mode} | {sum(spent):.1f} s |")
    return lines


def run(flavour, corner, names, modes, python, output, jobs=None):
    found = conditions.read_conditions(flavour, corner)
    command = (f"obringdelay peer --flavour {flavour} --corner {corner} "
               + " ".join(f"--cell {name}" for name in names) + f" --python {python}")
    outcomes, configs = [], {}
    for mode in modes:
        for name in names:
            folder = peer_folder(f"{flavour}_{corner}", mode, name)
            write_config(name, flavour, corner, folder, mode, found)
            log, seconds, charlib = run_charlib(python, folder)
            outcome = read_log(log, name, mode)
            outcome.seconds, outcome.command = seconds, charlib
            configs[(mode, name)] = read_config(folder)
            outcomes.append(outcome)
            state = "ran" if outcome.ran else f"not run: {outcome.error}"
            print(f"{flavour} {corner}: charlib {mode} {name} {state} ({seconds:.1f} s)")

    comparisons, ours_seconds = {}, None
    if any(outcome.ran for outcome in outcomes):
        ours, _ = liberty.library_cells(library.library_path(flavour, corner))
        comparisons = {(outcome.mode, outcome.cell): compare(outcome, configs[(outcome.mode, outcome.cell)], found,
                                                             ours)
                       for outcome in outcomes if outcome.ran}
        ours_seconds = time_ours(flavour, corner, list(names), jobs)
    flow.write_file(os.path.join(output, "peer.md"),
                      report_lines(outcomes, flow.commit(), command, comparisons, ours_seconds))
    return 0
