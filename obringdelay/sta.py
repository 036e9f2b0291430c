import dataclasses
import functools
import os
import re
import shutil
import subprocess
from dataclasses import dataclass

import jinja2
import numpy as np

from . import arcs, cells, chain, conditions, liberty, ring, simulate, stage
from .errors import ObringdelayError

STA_FOLDER = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "sta")
SCRIPT = os.path.join(STA_FOLDER, "time.tcl")
PHASES = ("library", "sdf")
EDGES = ("rise", "fall")
# the ring's input slews are iterated until the slews at the opening match them
RING_PASSES = 10
RING_SETTLE = 0.001
# the IOPATH entry compared with a bilinear lookup of its table: an inner stage of the chain
IOPATH_INSTANCE = "x5"
IOPATH_LIMIT = 1e-15
SDF_DIGITS = 6
CHAIN_FO1_STAGES = 6
# the timed netlists as the bench records them
PARTS = ("chain", "ring", "path", "chain_fo1", "ring_fo1", "path_fanouts", "path_fo8", "path_invx8", "tree_fo2",
         "chain_fo8", "path_fo16", "path_fo32")
# the INVx2 netlists that OpenSTA also times against the kit's own library, against the same ngspice runs
KIT_PARTS = ("chain_fo1", "path_fo8", "tree_fo2", "chain_fo8", "path_fo16", "path_fo32")
# the mixed path in order, a cell and the input that carries the path, weak cells first and INVx2 before INVx8 as a
# sized path has them; a cell that the library does not hold is skipped. Each stage drives the next stage's pin and
# copies of it, FANOUTS pins at least and at most, as many as put its electrical effort nearest PATH_EFFORT, that of
# the chain's FO3 stages. The first cell of WHEN_CELLS that the library holds is tied to a side state that is not its
# slowest, so that a when group taken for another shows in the path; every other cell with several side states is
# tied to its slowest
PATH = (("INVx2", "A"), ("NOR3xp33", "B"), ("NAND2xp5", "A"), ("AOI22xp5", "A1"), ("XNOR2xp5", "A"), ("INVx2", "A"),
        ("INVx8", "A"))
FANOUTS = (1, 4)
PATH_EFFORT = 3
END_CELL = "INVx2"
WHEN_CELLS = ("AOI22xp5", "XNOR2xp5")
# the first design of the mixed path, timed beside the sized one: its stages drive 1, 2, 3 and 4 pins in turn by their
# place in the order, so that XNOR2xp5 drives one INVx8 pin even where a cell before it is skipped
FANOUTS_PATH = (("INVx2", "A"), ("NOR3xp33", "B"), ("NAND2xp5", "A"), ("AOI22xp5", "A1"), ("XNOR2xp5", "A"),
                ("INVx8", "A"))
FIXED_FANOUTS = (1, 2, 3, 4)
# paths in which a fast edge drives a heavy load of pins, and a tree whose side branches are loaded, each timed whole:
# (name, cells and inputs in order, fixed fanouts, cell of the end loads, whether the output of every copy of a load
# pin drives one pin of the end cell). INVx2 drives one INVx2 pin, and that INVx2 eight INVx2 pins; NAND2xp5 drives
# one INVx8 pin, and that INVx8 four INVx8 pins; six INVx2 stages each drive the next stage's pin and one copy, and
# each copy drives one more INVx2 pin; four INVx2 stages each drive the next stage's pin and seven copies, the FO3
# chain's form at fanout 8, the last stage eight INVx2 pins; INVx2 drives one INVx2 pin, and that INVx2 sixteen or
# 32 INVx2 pins
LOADED_PATHS = (("path_fo8", (("INVx2", "A"), ("INVx2", "A")), (1, 8), "INVx2", False),
                ("path_invx8", (("NAND2xp5", "A"), ("INVx8", "A")), (1, 4), "INVx8", False),
                ("tree_fo2", (("INVx2", "A"),) * 6, (2,), "INVx2", True),
                ("chain_fo8", (("INVx2", "A"),) * 4, (8,), "INVx2", False),
                ("path_fo16", (("INVx2", "A"), ("INVx2", "A")), (1, 16), "INVx2", False),
                ("path_fo32", (("INVx2", "A"), ("INVx2", "A")), (1, 32), "INVx2", False))
# ngspice window of a path edge in OpenSTA arrivals at its end
WINDOW_ARRIVALS = 4
DOUBLINGS = 3
START = 10e-12
CONSTANTS = {"1'b0": "0", "1'b1": "vdd"}
RESERVED_NETS = {"0", "vdd", "gnd"}
IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_]*"


class StaError(ObringdelayError):
    pass


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    nets: tuple


@dataclass(frozen=True)
class Module:
    name: str
    inputs: tuple
    outputs: tuple
    wires: tuple
    instances: tuple

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise StaError(f"module {self.name} has no instance {name}")


@dataclass(frozen=True)
class PathPin:
    pin: str
    edge: str
    capacitance: float | None
    slew: float
    delay: float
    arrival: float


@dataclass(frozen=True)
class TimedPath:
    pins: tuple
    arrival: float

    def pin(self, name):
        for pin in self.pins:
            if pin.pin == name:
                return pin
        raise StaError(f"the timed path has no pin {name}")

    @property
    def entries(self):
        """SDF entries on the path: an INTERCONNECT into every input pin and the output port, an IOPATH a cell"""
        return len(self.pins) - 1


@functools.lru_cache(maxsize=1)
def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(STA_FOLDER), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True)


def render(template, **values):
    return environment().get_template(template).render(**values)


def chain_verilog(cell):
    return render("chain.v", cell=cell, nodes=chain.NODES)


def chain_fo1_verilog(cell, stages=CHAIN_FO1_STAGES):
    return render("chain_fo1.v", cell=cell, stages=stages)


def ring_verilog(cell, stages=stage.RING_STAGES, fanout=ring.RING_FANOUT):
    stage.check_ring_stages(stages)
    return render("ring.v", cell=cell, stages=stages, fanout=fanout, sides=ring.side_loads(fanout),
                  loads=ring.loads_text(fanout))


def read_verilog(text):
    """one structural module: ports, wires and cell instances with named connections, the only constants 1'b0 and
    1'b1; anything else is an error"""
    text = re.sub(r"//[^\n]*", "", text).strip()
    if not text.endswith("endmodule"):
        raise StaError("the netlist does not end with endmodule")
    statements = [" ".join(part.split()) for part in text[:-len("endmodule")].split(";")]
    if statements[-1]:
        raise StaError(f"text after the last statement: {statements[-1]!r}")
    header = re.fullmatch(rf"module ({IDENTIFIER}) \(([^()]*)\)", statements[0])
    if not header:
        raise StaError(f"cannot read the module line {statements[0]!r}")
    ports = [port.strip() for port in header.group(2).split(",")]
    declared = {"input": [], "output": [], "wire": []}
    instances = []
    for statement in statements[1:-1]:
        kind = statement.split(" ", 1)[0]
        if kind in declared:
            names = [name.strip() for name in statement[len(kind):].split(",")]
            if not all(re.fullmatch(IDENTIFIER, name) for name in names):
                raise StaError(f"cannot read the declaration {statement!r}")
            declared[kind].extend(names)
            continue
        found = re.fullmatch(rf"({IDENTIFIER}) ({IDENTIFIER}) \((.*)\)", statement)
        if not found:
            raise StaError(f"cannot read the statement {statement!r}")
        nets = []
        for connection in found.group(3).split(","):
            pin = re.fullmatch(rf"\s*\.({IDENTIFIER})\(\s*({IDENTIFIER}|1'b[01])\s*\)\s*", connection)
            if not pin:
                raise StaError(f"instance {found.group(2)}: cannot read the connection {connection.strip()!r}")
            nets.append((pin.group(1), pin.group(2)))
        if len({pin for pin, _ in nets}) != len(nets):
            raise StaError(f"instance {found.group(2)} connects a pin twice")
        instances.append(Instance(found.group(1), found.group(2), tuple(nets)))
    names = declared["input"] + declared["output"] + declared["wire"]
    # ngspice reads node names in lower case
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered) or RESERVED_NETS & set(lowered):
        raise StaError(f"module {header.group(1)}: a net is declared twice, in any case, or takes a name of the supply")
    if sorted(ports) != sorted(declared["input"] + declared["output"]):
        raise StaError(f"module {header.group(1)}: the ports {ports} are not the inputs and outputs declared")
    if len({instance.name for instance in instances}) != len(instances):
        raise StaError(f"module {header.group(1)}: two instances share a name")
    for instance in instances:
        for pin, net in instance.nets:
            if net not in CONSTANTS and net not in names:
                raise StaError(f"instance {instance.name} pin {pin}: net {net} is not declared")
    return Module(header.group(1), tuple(declared["input"]), tuple(declared["output"]), tuple(declared["wire"]),
                  tuple(instances))


def spice_lines(module, kit_cells):
    """one subcircuit line an instance, on the rails and nodes of the netlist; kit_cells {full name: Cell}"""
    lines = []
    driven = set(module.inputs)
    for instance in module.instances:
        cell = kit_cells.get(instance.cell)
        if cell is None:
            raise StaError(f"instance {instance.name}: {instance.cell} is no cell of the netlist")
        output = dict(instance.nets).get(cell.output)
        if output in CONSTANTS or output in driven:
            raise StaError(f"instance {instance.name}: output {cell.output} on {output}, which is driven already")
        driven.add(output)
        nets = {pin: CONSTANTS.get(net, net) for pin, net in instance.nets}
        lines.append(f"x{instance.name} {cells.spice_nodes(cell, nets)} {instance.cell}")
    return lines


def logic_levels(module, kit_cells, level):
    """{net: 0 or 1} of every net with the input port at level, from the cells' functions"""
    known = {module.inputs[0]: level}
    waiting = list(module.instances)
    while waiting:
        ready = [instance for instance in waiting
                 if all(net in CONSTANTS or net in known for pin, net in instance.nets
                        if pin != kit_cells[instance.cell].output)]
        if not ready:
            raise StaError(f"module {module.name}: a loop or an undriven net, at {waiting[0].name}")
        for instance in ready:
            cell = kit_cells[instance.cell]
            values = {pin: int(net[-1]) if net in CONSTANTS else known[net] for pin, net in instance.nets
                      if pin != cell.output}
            known[dict(instance.nets)[cell.output]] = cells.evaluate(cells.parse(cell.function), values)
            waiting.remove(instance)
    return known


def stage_sense(cell, instance, pin):
    """the sense of the output to pin with the instance's other inputs at their tied levels"""
    nets = dict(instance.nets)
    levels = {}
    for other in cell.inputs:
        if other == pin:
            continue
        if nets.get(other) not in CONSTANTS:
            raise StaError(f"instance {instance.name}: input {other} is not tied to a constant")
        levels[other] = int(nets[other][-1])
    for state in cell.side_states()[pin]:
        if dict(state.others) == levels:
            return state.sense
    raise StaError(f"instance {instance.name}: the tied levels leave its output without a path from {pin}")


# OpenSTA's report

MARK = re.compile(r"obringdelay path (library|sdf) (rise|fall)")
ANNOTATED = "obringdelay annotated"
ANNOTATION_ROW = re.compile(r"([a-z][a-z ]*[a-z])\s+(\d+)\s+(\d+)\s+(\d+)")
ANNOTATION_TOTAL = re.compile(r"(\d+)\s+(\d+)\s+(\d+)")
ANNOTATION_HEADER = re.compile(r"Not|Delay type\s+Total\s+Annotated\s+Annotated")
NUMBER = r"-?\d+\.\d+"
DATA = re.compile(rf"((?:{NUMBER}\s+){{2,4}})([v^])\s+(\S+) \((\S+)\)")
EXTERNAL = re.compile(rf"{NUMBER}\s+{NUMBER}\s+([v^]) input external delay")
ARRIVAL = re.compile(rf"({NUMBER})\s+data arrival time")
FIXED = {"Path Group: unconstrained", "Path Type: max", "(Path is unconstrained)"}
COLUMNS = re.compile(r"Cap\s+Slew\s+Delay\s+Time\s+Description")


def read_report(text, port_in, port_out):
    """{(phase, edge): TimedPath} from OpenSTA's output, read line by line; a warning, an error, a line of no known
    form, a missing path and an SDF delay that read_sdf left unannotated each fail"""
    paths, pins, arrival, key, done = {}, [], None, None, False
    annotation, total = False, None

    def close():
        if key is None:
            return
        if not pins or arrival is None:
            raise StaError(f"OpenSTA gave no {key[0]} path for a {key[1]} at {port_in}")
        if pins[0].edge != key[1]:
            raise StaError(f"the {key[0]} path of a {key[1]} starts with a {pins[0].edge}")
        paths[key] = TimedPath(tuple(pins), arrival)

    for number, line in enumerate(text.splitlines(), 1):
        where = f"OpenSTA output line {number}"
        words = line.strip()
        if not words or re.fullmatch(r"-+", words):
            continue
        if words.lower().startswith(("warning", "error")):
            raise StaError(f"{where}: {words}")
        if annotation:
            row, last = ANNOTATION_ROW.fullmatch(words), ANNOTATION_TOTAL.fullmatch(words)
            if ANNOTATION_HEADER.fullmatch(words) or row:
                continue
            if last:
                counts = [int(value) for value in last.groups()]
                if counts[0] == 0 or counts[1] != counts[0] or counts[2] != 0:
                    raise StaError(f"{where}: read_sdf annotated {counts[1]} of {counts[0]} delays")
                total, annotation = counts[0], False
                continue
            raise StaError(f"{where}: cannot read {words!r} in the annotation report")
        if COLUMNS.fullmatch(words) or words in FIXED:
            continue
        if words == ANNOTATED:
            close()
            key, annotation = None, True
            continue
        mark = MARK.fullmatch(words)
        if mark:
            close()
            key, pins, arrival = (mark.group(1), mark.group(2)), [], None
            if key in paths:
                raise StaError(f"{where}: the {key[0]} path of a {key[1]} comes twice")
            continue
        if words == "obringdelay done":
            close()
            key, done = None, True
            continue
        if key is None or done:
            raise StaError(f"{where}: cannot read {words!r}")
        if words == "No paths found.":
            raise StaError(f"{where}: OpenSTA found no {key[0]} path from {port_in} to {port_out} for a {key[1]}")
        if words == f"Startpoint: {port_in} (input port)" or words == f"Endpoint: {port_out} (output port)":
            continue
        external = EXTERNAL.fullmatch(words)
        if external:
            if (external.group(1) == "^") != (key[1] == "rise") or pins:
                raise StaError(f"{where}: the path starts with the wrong edge or not at its top")
            continue
        found = ARRIVAL.fullmatch(words)
        if found:
            arrival = float(found.group(1))
            continue
        found = DATA.fullmatch(words)
        if not found:
            raise StaError(f"{where}: cannot read {words!r}")
        values = [float(value) for value in found.group(1).split()]
        capacitance = values[0] if len(values) == 4 else None
        if len(values) == 2:
            raise StaError(f"{where}: a pin without its slew: {words!r}")
        pins.append(PathPin(found.group(3), "rise" if found.group(2) == "^" else "fall", capacitance, *values[-3:]))
    if not done:
        raise StaError("OpenSTA stopped before the end of the script")
    if total is None:
        raise StaError("OpenSTA's output holds no count of the delays that read_sdf annotated")
    missing = [f"{phase} {edge}" for phase in PHASES for edge in EDGES if (phase, edge) not in paths]
    if missing:
        raise StaError(f"OpenSTA gave no path for {', '.join(missing)}")
    for key, path in paths.items():
        if path.pins[0].pin != port_in or path.pins[-1].pin != port_out:
            raise StaError(f"the {key[0]} path of a {key[1]} runs from {path.pins[0].pin} to {path.pins[-1].pin}, "
                           f"not from {port_in} to {port_out}")
        if abs(path.pins[-1].arrival - path.arrival) > 1e-6 * max(1.0, abs(path.arrival)):
            raise StaError(f"the {key[0]} path of a {key[1]}: its last pin and its arrival time differ")
    return paths


def run_sta(liberty_path, verilog_path, top, port_in, port_out, slews, folder, name):
    """slews (rise, fall) in the library's time unit; returns ({(phase, edge): TimedPath}, SDF text)"""
    if not shutil.which("sta"):
        raise StaError("OpenSTA (sta) is not on PATH")
    sdf = os.path.join(folder, f"{name}.sdf")
    if os.path.exists(sdf):
        os.remove(sdf)
    variables = {"STA_LIBERTY": os.path.abspath(liberty_path), "STA_VERILOG": os.path.abspath(verilog_path),
                 "STA_TOP": top, "STA_INPUT": port_in, "STA_OUTPUT": port_out, "STA_RISE_SLEW": f"{slews[0]:.9g}",
                 "STA_FALL_SLEW": f"{slews[1]:.9g}", "STA_SDF": os.path.abspath(sdf)}
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", SCRIPT], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, **variables})
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise StaError(f"OpenSTA on {name} exited with {result.returncode}: {tail}")
    paths = read_report(result.stdout, port_in, port_out)
    if not os.path.isfile(sdf):
        raise StaError(f"OpenSTA wrote no SDF file for {name}")
    with open(sdf) as handle:
        return paths, handle.read()


# SDF

def sdf_timescale(text):
    found = re.search(r"\(TIMESCALE\s+(\d+(?:\.\d+)?)\s*(ps|ns|us|fs)\s*\)", text)
    if not found:
        raise StaError("the SDF file gives no TIMESCALE")
    return float(found.group(1)) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}[found.group(2)]


def sdf_iopath(text, instance, pin, output):
    """(rise, fall) of one IOPATH entry in seconds, from the entry's (min::max) triples, which must agree"""
    cell = re.search(rf"\(CELL\s+\(CELLTYPE\s+\"[^\"]+\"\)\s+\(INSTANCE\s+{re.escape(instance)}\)(.*?)\n\s*\(CELL\b",
                     text + "\n (CELL", re.DOTALL)
    if not cell:
        raise StaError(f"the SDF file has no cell {instance}")
    entries = re.findall(rf"\(IOPATH\s+{re.escape(pin)}\s+{re.escape(output)}\s+\(([^()]*)\)\s+\(([^()]*)\)\)",
                         cell.group(1))
    if len(entries) != 1:
        raise StaError(f"the SDF file has {len(entries)} IOPATH entries {pin} to {output} in {instance}")
    scale = sdf_timescale(text)
    values = []
    for triple in entries[0]:
        parts = [part for part in triple.split(":") if part]
        if not parts or any(not re.fullmatch(NUMBER, part) for part in parts) or len(set(parts)) != 1:
            raise StaError(f"the SDF IOPATH {pin} to {output} of {instance} holds {triple!r}")
        values.append(float(parts[0]) * scale)
    return tuple(values)


def readback_bound(path, text, time_unit):
    """for every SDF entry on the path, half the last written digit and half the spacing of single-precision numbers
    at the path's arrival, in the library's time unit: OpenSTA keeps delays and arrivals as floats, whose spacing
    (1.5e-5 ps from 128 to 256 ps) is coarser than half the sixth digit of a picosecond"""
    digit = 0.5 * 10 ** -SDF_DIGITS * sdf_timescale(text) / time_unit
    single = 0.5 * float(np.spacing(np.float32(abs(path.arrival))))
    return path.entries * (digit + single)


def check_readback(paths, text, time_unit, name):
    """{edge: shift} of every path's arrival after read_sdf against before, each within its bound"""
    shifts = {}
    for edge in EDGES:
        before, after = paths[("library", edge)], paths[("sdf", edge)]
        if [pin.pin for pin in before.pins] != [pin.pin for pin in after.pins]:
            raise StaError(f"{name}: the path of a {edge} after read_sdf runs through other pins")
        bound = readback_bound(before, text, time_unit)
        shift = after.arrival - before.arrival
        if abs(shift) > bound:
            raise StaError(f"{name}: the {edge} path moved by {shift:.6g} after read_sdf, more than the {bound:.3g} of "
                           f"{before.entries} entries at half the last of {SDF_DIGITS} digits")
        shifts[edge] = {"shift": shift * time_unit, "bound": bound * time_unit, "entries": before.entries}
    return shifts


def state_delays(found, cell, pin, groups):
    """{side state: its cell_rise and cell_fall summed over the header's grid} of one pin"""
    slews, loads = arcs.axes(found, cell.drive)
    sums = {}
    for state in cell.side_states()[pin]:
        tables = groups.get((pin, arcs.when(state) if len(cell.side_states()[pin]) > 1 else None))
        if tables is None:
            raise StaError(f"{cell.name} {pin}: the library has no timing group for the side state {state.label}")
        sums[state] = sum(float(liberty.bilinear(table.index_1, table.index_2, table.values, slews, loads).sum())
                          for kind, table in tables.items() if kind.startswith("cell_"))
    return sums


def path_state(found, cell, pin, groups, fastest):
    """the side state that the path ties: the fastest where a when group taken for another must show in the path,
    which then must not be the slowest, and the slowest, the state a tool that ignores when assumes, elsewhere"""
    sums = state_delays(found, cell, pin, groups)
    if not fastest:
        return max(sums, key=lambda state: sums[state])
    chosen = min(sums, key=lambda state: sums[state])
    if len(sums) > 1 and sums[chosen] >= max(sums.values()):
        raise StaError(f"{cell.name} {pin}: every side state has the same delays, so none is faster than the slowest")
    return chosen


# the mixed path

def path_fanout(own, load):
    """the number of load pins, FANOUTS[0] to FANOUTS[1], that puts a stage's electrical effort, the load over the
    capacitance of its own path pin, nearest PATH_EFFORT"""
    if not (own > 0 and load > 0):
        raise StaError(f"pin capacitances {own!r} and {load!r} must be positive")
    return min(max(round(PATH_EFFORT * own / load), FANOUTS[0]), FANOUTS[1])


def sized_fanout(place, own, load):
    """the fanout rule of the sized path"""
    return path_fanout(own, load)


def fixed_fanout(fanouts):
    """a fanout rule that gives the stage at each place of the order the next of fanouts in turn"""
    if not fanouts or any(not isinstance(fanout, int) or fanout < 1 for fanout in fanouts):
        raise StaError(f"fixed fanouts must be whole numbers of pins, at least 1: {fanouts!r}")

    def rule(place, own, load):
        return fanouts[place % len(fanouts)]

    return rule


def path_instances(found, flavour, kit_cells, tables, pins, order=PATH, fanout_rule=sized_fanout, end=END_CELL,
                   loaded_copies=False, whole=False):
    """(instances, output net, path description, skipped cells) of the path through every cell of order that the
    library holds; tables and pins are library_cells() of that library, and fanout_rule(place in order, own pin
    capacitance, load pin capacitance) gives each stage's count of load pins. The last stage drives pins of end; with
    loaded_copies the output of every copy drives one pin of end, and with whole a cell that the library does not hold
    fails"""
    by_name = {cell.name: cell for cell in kit_cells}
    held = [name for name in WHEN_CELLS if by_name[name].full_name(flavour) in tables]
    chosen, skipped = [], []
    for place, (name, pin) in enumerate(order):
        cell = by_name.get(name)
        if cell is None:
            raise StaError(f"{name} is not a kit cell of the netlist")
        if pin not in cell.inputs:
            raise StaError(f"{name} has no input {pin}")
        if cell.full_name(flavour) not in tables:
            if whole:
                raise StaError(f"the library holds no {name}, which the path needs")
            if cell.full_name(flavour) not in skipped:
                skipped.append(cell.full_name(flavour))
            continue
        chosen.append((place, cell,
                       path_state(found, cell, pin, tables[cell.full_name(flavour)], held[:1] == [name])))
    if not chosen or chosen[0][1].name != order[0][0]:
        raise StaError(f"the library holds no {order[0][0]}, which starts the path")
    if end not in by_name or by_name[end].full_name(flavour) not in tables:
        raise StaError(f"the library holds no {end}, whose pins load the path")

    def ties(state):
        return [(other, f"1'b{value}") for other, value in state.others]

    end_cell = by_name[end]
    end_state = end_cell.side_states()[end_cell.inputs[0]][0]
    instances, description = [], []
    net = "in"
    for index, (place, cell, state) in enumerate(chosen):
        output = f"p{index + 1}"
        instances.append({"cell": cell.full_name(flavour), "name": f"u{index + 1}",
                          "nets": sorted([(state.pin, net), (cell.output, output), *ties(state)],
                                         key=lambda item: cell.pins.index(item[0]))})
        if index + 1 < len(chosen):
            _, load, load_state = chosen[index + 1]
        else:
            load, load_state = end_cell, end_state
        fanout = fanout_rule(place, pins[cell.full_name(flavour)][state.pin],
                             pins[load.full_name(flavour)][load_state.pin])
        copies = fanout - 1 if index + 1 < len(chosen) else fanout
        for copy in range(copies):
            copy_output = f"p{index + 1}_load{copy + 1}"
            instances.append({"cell": load.full_name(flavour), "name": f"u{index + 1}_load{copy + 1}",
                              "nets": sorted([(load_state.pin, output), (load.output, copy_output),
                                              *ties(load_state)], key=lambda item: load.pins.index(item[0]))})
            if loaded_copies:
                instances.append({"cell": end_cell.full_name(flavour), "name": f"u{index + 1}_load{copy + 1}_end",
                                  "nets": sorted([(end_state.pin, copy_output), (end_cell.output, f"{copy_output}_end"),
                                                  *ties(end_state)], key=lambda item: end_cell.pins.index(item[0]))})
        description.append({"instance": f"u{index + 1}", "cell": cell.full_name(flavour), "pin": state.pin,
                            "side": state.label, "sense": state.sense, "fanout": fanout,
                            "states": len(cell.side_states()[state.pin]), "not_slowest": held[:1] == [cell.name]})
        net = output
    return instances, net, description, skipped


def path_verilog(found, flavour, kit_cells, tables, pins, library_name, order=PATH, fanout_rule=sized_fanout,
                 top="path", end=END_CELL, loaded_copies=False, whole=False):
    instances, output, description, skipped = path_instances(found, flavour, kit_cells, tables, pins, order,
                                                             fanout_rule, end, loaded_copies, whole)
    nets = {net for instance in instances for _, net in instance["nets"]}
    wires = sorted(net for net in nets if net not in CONSTANTS and net not in ("in", output))
    text = render("path.v", top=top, library=library_name, output=output, wires=wires, instances=instances)
    return text, output, description, skipped


# transistor-level runs

def path_nodes(module, path, kit_cells):
    """(net, edge, index of its pin in the path) of every node along a timed path, the input port first; the edge
    that OpenSTA gives each cell output must be the one that the cell's function gives at its tied levels"""
    nodes = [(path.pins[0].pin, path.pins[0].edge, 0)]
    for index, pin in enumerate(path.pins[1:-1], 1):
        if "/" not in pin.pin:
            raise StaError(f"path pin {pin.pin} is no instance pin")
        name, port = pin.pin.split("/")
        instance = module.instance(name)
        cell = kit_cells[instance.cell]
        nets = dict(instance.nets)
        if port == cell.output:
            continue
        if nets.get(port) != nodes[-1][0] or pin.edge != nodes[-1][1]:
            raise StaError(f"path pin {pin.pin} does not follow {nodes[-1][0]}")
        sense = stage_sense(cell, instance, port)
        output = path.pins[index + 1]
        expected = pin.edge if sense == "positive_unate" else ("fall" if pin.edge == "rise" else "rise")
        if output.pin != f"{name}/{cell.output}" or output.edge != expected:
            raise StaError(f"OpenSTA gives {output.pin} a {output.edge} after a {pin.edge} at {pin.pin}, but "
                           f"{instance.cell} with its tied inputs is {sense} from {port}")
        nodes.append((nets[cell.output], output.edge, index + 1))
    if nodes[-1][0] != path.pins[-1].pin:
        raise StaError(f"the path ends at {nodes[-1][0]}, not at the output port {path.pins[-1].pin}")
    return nodes


# shunt of every node for the first operating point, and entries a .nodeset line
SHUNT = 1e8
NODESET_LINE = 8
LEVEL_SHARE = 0.1


def operating_point(context, module, lines, levels, name, accuracy=chain.NOMINAL):
    """{node: volts} of the path with its input low and every node shunted to ground by SHUNT ohms"""
    found = context.conditions
    deck = simulate.render("path_op.sp", top=module.name, header=context.header, netlist=context.netlist,
                           supply=found.supply, input=module.inputs[0], instances=lines, levels=levels,
                           reltol=accuracy["reltol"], shunt=f"{SHUNT:g}")
    folder = simulate.run_folder(context.run_root, f"{name}_{context.flavour}_{context.corner}_op", deck,
                                 context.kit.osdi(), context.kit.spice_init)
    status, output, log, _ = simulate.run_ngspice(folder)
    if status != 0 or "could not be simulated" in log:
        raise StaError(f"{name} {context.label}: the shunted operating point failed; see {folder}/ngspice.log")
    voltages = {}
    for line in output.splitlines():
        found_line = re.fullmatch(r"\s*([A-Za-z0-9_.%]+) = (\S+)\s*", line)
        if found_line and not found_line.group(1).startswith("n."):
            try:
                voltages[found_line.group(1)] = float(found_line.group(2))
            except ValueError:
                raise StaError(f"{name} {context.label}: operating point line {line.strip()!r}")
    missing = [net for net in levels if net not in voltages]
    if missing:
        raise StaError(f"{name} {context.label}: the operating point gives no voltage for {', '.join(missing)}")
    return voltages


def run_path(context, kit, module, nodes, slews, span, name, accuracy=chain.NOMINAL):
    """ngspice crossing times of every node for a rising and then a falling input edge of the conditions' driver
    waveform (a straight ramp where they have none) at the header's nominal supply: {edge of the input: [time from
    the input's crossing to each node's]}; span is the first window of an edge, doubled where the last node has not
    crossed in its first half"""
    found = context.conditions
    supply = found.supply
    rise_level, fall_level = chain.levels(found)
    lines = spice_lines(module, kit)
    logic = logic_levels(module, kit, 0)
    levels = {net: round(value * supply, 6) for net, value in logic.items() if net != nodes[0][0]}
    voltages = operating_point(context, module, lines, levels, name, accuracy)
    starts = [(net, f"{value:.9g}") for net, value in sorted(voltages.items()) if net not in ("vdd", nodes[0][0])]
    nodesets = [starts[index:index + NODESET_LINE] for index in range(0, len(starts), NODESET_LINE)]
    ramps = (arcs.ramp(found, slews[0], "rise"), arcs.ramp(found, slews[1], "fall"))
    measures = [f"m{index}_{order}" for index in range(len(nodes)) for order in ("start", "first", "second")]
    for doubling in range(DOUBLINGS + 1):
        second = START + ramps[0] + span
        stop = second + ramps[1] + span
        step = min(accuracy["max_step"], min(ramps) / arcs.RAMP_STEPS)
        measured = []
        for index, (net, edge, _) in enumerate(nodes):
            other = "fall" if edge == "rise" else "rise"
            measured.append({"name": f"m{index}", "net": net, "first": edge, "second": other,
                             "first_level": round((rise_level if edge == "rise" else fall_level) * supply, 6),
                             "second_level": round((rise_level if other == "rise" else fall_level) * supply, 6)})
        deck = simulate.render("path.sp", top=module.name, header=context.header, netlist=context.netlist,
                               supply=supply, input=nodes[0][0], source=arcs.source_points(found),
                               instances=lines, nodesets=nodesets, start=START,
                               rise_ramp=ramps[0], fall_ramp=ramps[1], second=second, stop=stop, max_step=step,
                               reltol=accuracy["reltol"], nodes=measured)
        session = context.session(f"{name}_{context.flavour}_{context.corner}_{doubling}", deck, {0: measures})
        context.sessions([session])
        values = session.results[0]
        for index, (net, _, _) in enumerate(nodes):
            expected = logic[net] * supply
            if abs(values[f"m{index}_start"] - expected) > LEVEL_SHARE * supply:
                raise StaError(f"{name} {context.label}: node {net} starts at {values[f'm{index}_start']:.4g} V, not "
                               f"at its logic level of {expected:g} V")
        first = [values[f"m{index}_first"] for index in range(len(nodes))]
        later = [values[f"m{index}_second"] for index in range(len(nodes))]
        settled = (all(value > 0 for value in first + later) and first[-1] < START + ramps[0] + span / 2
                   and later[-1] < second + ramps[1] + span / 2)
        if settled:
            return {"rise": [value - first[0] for value in first], "fall": [value - later[0] for value in later],
                    "window": stop}
        span *= 2
    raise StaError(f"{name} {context.label}: the path's output had not crossed in the first half of its window "
                   f"after {DOUBLINGS} doublings")


# the timed netlists

def input_slews(found):
    """the slews of the chain deck's 20 ps input ramp, in seconds, by the library's thresholds and derate: the slew
    that OpenSTA gets at the input port, and that of the port's edge in ngspice"""
    return tuple(chain.RAMP * (upper - lower) / found.slew_derate
                 for lower, upper in ((found.slew_lower_rise, found.slew_upper_rise),
                                      (found.slew_lower_fall, found.slew_upper_fall)))


def error_pct(timed, measured):
    return (timed - measured) / measured * 100


def worst_edge(errors):
    """the edge of largest error magnitude; the first of equal magnitudes is kept"""
    if not errors:
        raise StaError("no edge to judge")
    return max(errors, key=lambda edge: abs(errors[edge]))


def ring_period(paths, time_unit):
    """the opened ring's period in seconds: the lap that starts with a rising input and the lap that starts with a
    falling one, each through all stages, for the ring inverts an odd number of times and closes after two laps"""
    return (paths[("library", "rise")].arrival + paths[("library", "fall")].arrival) * time_unit


def settle(lap, slews, passes=RING_PASSES, change=RING_SETTLE):
    """lap(slews) -> (result, slews at the opening), slews (rise, fall); the input slews are set to those at the
    opening until both change by at most change, in at most passes runs; returns (result, slews, passes run)"""
    history = []
    for run in range(1, passes + 1):
        result, opened = lap(slews)
        history.append((slews, opened))
        if all(abs(new - old) <= change * old for old, new in zip(slews, opened)):
            return result, slews, run
        slews = opened
    raise StaError(f"the ring's input slews had not settled to {change:.1%} after {passes} passes: " + ", ".join(
        f"({fed[0]:.4g}, {fed[1]:.4g}) gave ({got[0]:.4g}, {got[1]:.4g})" for fed, got in history[-3:]))


def stage_errors(nodes, timed, measured, time_unit, count):
    """OpenSTA against ngspice for each of the first count stages of a path, each edge of the input"""
    found = []
    for index in range(1, count + 1):
        entry = {"node": nodes[index][0]}
        for edge in EDGES:
            sta_delay = (timed[edge][index] - timed[edge][index - 1]) * time_unit
            spice_delay = measured[edge][index] - measured[edge][index - 1]
            entry[edge] = {"sta": sta_delay, "ngspice": spice_delay, "error_pct": error_pct(sta_delay, spice_delay)}
        found.append(entry)
    return found


def time_netlist(context, liberty_path, folder, name, text, slews):
    """OpenSTA on one netlist written to folder, slews (rise, fall) in seconds; (module, paths, SDF text, shifts)"""
    path = os.path.join(folder, f"{name}.v")
    with open(path, "w") as handle:
        handle.write(text)
    module = read_verilog(text)
    if len(module.inputs) != 1 or len(module.outputs) != 1:
        raise StaError(f"{name}: a timed netlist has one input and one output port")
    unit = context.conditions.time_unit
    paths, sdf = run_sta(liberty_path, path, module.name, module.inputs[0], module.outputs[0],
                         [slew / unit for slew in slews], folder, name)
    return module, paths, sdf, check_readback(paths, sdf, unit, name)


def compare_path(context, kit, module, paths, slews, name):
    """OpenSTA's arrival at every node of the path against ngspice, each edge of the input"""
    unit = context.conditions.time_unit
    nodes = {edge: path_nodes(module, paths[("library", edge)], kit) for edge in EDGES}
    if [node[0] for node in nodes["rise"]] != [node[0] for node in nodes["fall"]]:
        raise StaError(f"{name}: the paths of a rising and a falling input run through other nodes")
    timed = {edge: [paths[("library", edge)].pins[index].arrival for _, _, index in nodes[edge]] for edge in EDGES}
    span = WINDOW_ARRIVALS * max(timed[edge][-1] for edge in EDGES) * unit
    measured = run_path(context, kit, module, nodes["rise"], slews, span, name)
    errors = {edge: error_pct(timed[edge][-1] * unit, measured[edge][-1]) for edge in EDGES}
    return nodes["rise"], timed, measured, errors


def iopath_check(found, paths, sdf, tables, cell_name):
    """the chain's IOPATH entry of IOPATH_INSTANCE against a bilinear lookup of its table at the stage's input
    slew and load, and against OpenSTA's own stage delay, for each output edge"""
    checks = []
    for edge in EDGES:
        path = paths[("library", edge)]
        source, target = path.pin(f"{IOPATH_INSTANCE}/A"), path.pin(f"{IOPATH_INSTANCE}/Y")
        slew, load = source.slew * found.time_unit, target.capacitance * found.capacitance_unit
        table = tables[cell_name][("A", None)][f"cell_{target.edge}"]
        written = sdf_iopath(sdf, IOPATH_INSTANCE, "A", "Y")[0 if target.edge == "rise" else 1]
        hand = liberty.lookup(table, slew, load)
        stage_delay = target.delay * found.time_unit
        error = max(abs(written - hand), abs(stage_delay - hand))
        if error > IOPATH_LIMIT:
            raise StaError(f"IOPATH A to Y of {IOPATH_INSTANCE}, output {target.edge}: SDF {written * 1e12:.6f} ps and "
                           f"OpenSTA {stage_delay * 1e12:.6f} ps against {hand * 1e12:.6f} ps from the table at "
                           f"{slew * 1e12:.4f} ps and {load * 1e15:.4f} fF")
        checks.append({"edge": target.edge, "slew": slew, "load": load, "sdf": written, "sta": stage_delay,
                       "table": hand, "error": error})
    return checks


def time_path(context, kit, liberty_path, folder, name, text, slews, count=None):
    """OpenSTA and ngspice on one path netlist; (record with the first count stages, or every stage, paths, SDF
    text)"""
    unit = context.conditions.time_unit
    module, paths, sdf, readback = time_netlist(context, liberty_path, folder, name, text, slews)
    nodes, timed, measured, errors = compare_path(context, kit, module, paths, slews, f"sta_{name}")
    record = {"errors": errors, "worst_edge": worst_edge(errors), "readback": readback,
              "sta": {edge: timed[edge][-1] * unit for edge in EDGES},
              "ngspice": {edge: measured[edge][-1] for edge in EDGES},
              "stages": stage_errors(nodes, timed, measured, unit, len(nodes) - 1 if count is None else count)}
    return record, paths, sdf


def time_kit_library(context, kit, kit_library, folder, name, text, slews, record):
    """OpenSTA on one path netlist against the kit's own library, against the ngspice runs of record, which time_path
    made of the same netlist: the kit's arrival at the path's end and its error, each edge of the input"""
    unit = context.conditions.time_unit
    module, paths, _, readback = time_netlist(context, kit_library, folder, f"{name}_kit", text, slews)
    ends = [stage["node"] for stage in record["stages"]]
    arrivals = {}
    for edge in EDGES:
        nodes = path_nodes(module, paths[("library", edge)], kit)
        if [node[0] for node in nodes[1:]] != ends:
            raise StaError(f"{name}: the kit's library times a path through {', '.join(node[0] for node in nodes)}, "
                           f"not through the written library's {', '.join(ends)}")
        arrivals[edge] = paths[("library", edge)].pins[nodes[-1][2]].arrival * unit
    errors = {edge: error_pct(arrivals[edge], record["ngspice"][edge]) for edge in EDGES}
    return {"library": kit_library, "sta": arrivals, "errors": errors, "worst_edge": worst_edge(errors),
            "readback": readback}


def time_ring(context, liberty_path, folder, name, text, slews, fanout):
    """OpenSTA's opened ring with its input slews settled, against the closed ring in ngspice at the header's
    nominal supply"""
    found = context.conditions

    def lap(fed):
        module, paths, sdf, readback = time_netlist(context, liberty_path, folder, name, text, fed)
        rising, falling = paths[("library", "rise")], paths[("library", "fall")]
        if (rising.pins[-1].edge, falling.pins[-1].edge) != ("fall", "rise"):
            raise StaError(f"the opened ring {name}: its laps do not end in the opposite edge of their start")
        return (paths, readback), (falling.pins[-1].slew * found.time_unit, rising.pins[-1].slew * found.time_unit)

    (paths, readback), settled, passes = settle(lap, slews)
    laps = {edge: paths[("library", edge)].arrival * found.time_unit for edge in EDGES}
    period = ring_period(paths, found.time_unit)
    target = (round(found.supply, 6), ring.RING_LOAD)
    spice = ring.run_ring(context, [target], {target: period}, name="sta_ring", fanout=fanout)[0]
    return {"laps": laps, "sta": period, "ngspice": spice.period, "error": error_pct(period, spice.period),
            "slews": list(settled), "passes": passes, "readback": readback}


def time_variant(context, kit_cells, liberty_path, folder):
    """the twelve netlists timed by OpenSTA against the written library and run in ngspice at the header's nominal
    supply, and the INVx2 paths of KIT_PARTS against the kit's own library too; the record the bench reports"""
    # the input port's edge in ngspice is the library's own driver waveform, which its tables were characterised
    # behind and which OpenSTA takes for an input slew
    found = dataclasses.replace(context.conditions, waveform=conditions.read_driver_waveform(liberty_path))
    context = dataclasses.replace(context, conditions=found)
    flavour = context.flavour
    kit = {cell.full_name(flavour): cell for cell in kit_cells}
    tables, pins = liberty.library_cells(liberty_path)
    inverter = context.cell
    if inverter not in tables:
        raise StaError(f"{liberty_path} holds no {inverter}, which the chains and the rings need")
    slews = input_slews(found)
    library_name = os.path.basename(liberty_path)
    record = {"library": liberty_path, "input_slews": list(slews)}

    record["chain"], paths, sdf = time_path(context, kit, liberty_path, folder, "chain", chain_verilog(inverter),
                                            slews, 3)
    record["chain"]["iopath"] = iopath_check(found, paths, sdf, tables, inverter)
    record["ring"] = time_ring(context, liberty_path, folder, "ring", ring_verilog(inverter), slews, ring.RING_FANOUT)

    text, _, description, skipped = path_verilog(found, flavour, kit_cells, tables, pins, library_name)
    record["path"] = time_path(context, kit, liberty_path, folder, "path", text, slews)[0]
    record["path"].update(cells=description, left_out=skipped)

    # fanout 1 and the fixed fanouts
    texts = {"chain_fo1": chain_fo1_verilog(inverter)}
    record["chain_fo1"] = time_path(context, kit, liberty_path, folder, "chain_fo1", texts["chain_fo1"], slews)[0]
    record["ring_fo1"] = time_ring(context, liberty_path, folder, "ring_fo1", ring_verilog(inverter, fanout=1), slews,
                                   1)
    text, _, description, skipped = path_verilog(found, flavour, kit_cells, tables, pins, library_name, FANOUTS_PATH,
                                                 fixed_fanout(FIXED_FANOUTS), "path_fanouts")
    record["path_fanouts"] = time_path(context, kit, liberty_path, folder, "path_fanouts", text, slews)[0]
    record["path_fanouts"].update(cells=description, left_out=skipped)
    for name, order, fanouts, end, loaded in LOADED_PATHS:
        text, _, description, skipped = path_verilog(found, flavour, kit_cells, tables, pins, library_name, order,
                                                     fixed_fanout(fanouts), name, end, loaded, whole=True)
        record[name] = time_path(context, kit, liberty_path, folder, name, text, slews)[0]
        record[name].update(cells=description, left_out=skipped)
        texts[name] = text
    kit_library = context.kit.header_path(flavour, context.corner)
    for name in KIT_PARTS:
        record[name]["kit"] = time_kit_library(context, kit, kit_library, folder, name, texts[name], slews,
                                               record[name])

    shifts = [abs(entry["shift"]) for part in PARTS for entry in record[part]["readback"].values()]
    record["figures"] = {
        "chain_error_pct": abs(errors_of(record["chain"])), "ring_error_pct": abs(record["ring"]["error"]),
        "path_error_pct": abs(errors_of(record["path"])),
        "chain_fo1_error_pct": abs(errors_of(record["chain_fo1"])),
        "ring_fo1_error_pct": abs(record["ring_fo1"]["error"]),
        "path_fanouts_error_pct": abs(errors_of(record["path_fanouts"])),
        **{f"{name}_error_pct": abs(errors_of(record[name])) for name, *_ in LOADED_PATHS},
        **{f"{name}_kit_error_pct": abs(errors_of(record[name]["kit"])) for name in KIT_PARTS},
        "ring_passes": record["ring"]["passes"],
        "sdf_shift_ps": max(shifts) * 1e12,
        "iopath_error_ps": max(check["error"] for check in record["chain"]["iopath"]) * 1e12}
    return record


def errors_of(part):
    return part["errors"][part["worst_edge"]]
