import dataclasses
import math
import os
from dataclasses import dataclass

from . import conditions, netlists, simulate

CELL = "INVx2"


@dataclass(frozen=True)
class Context:
    flavour: str
    corner: str
    conditions: conditions.Conditions
    header: str
    netlist: str
    inputs: tuple
    cell: str
    run_root: str
    cache_folder: str | None
    jobs: int | None

    @property
    def label(self):
        return f"{self.flavour}-{self.corner}"

    def groups(self, items):
        """items shared evenly between the workers, at most POINTS_PER_SESSION to a session"""
        size = min(simulate.POINTS_PER_SESSION, math.ceil(len(items) / (self.jobs or simulate.available_cores())))
        return simulate.chunks(items, size)

    def sessions(self, sessions):
        return simulate.run_sessions(sessions, self.run_root, self.cache_folder, self.jobs, self.label)


def build_folder(*parts):
    return os.path.join(os.environ.get("OBRINGDELAY_BUILD", "build"), *parts)


def for_characterise(flavour, corner, jobs=None):
    found = conditions.read_conditions(flavour, corner)
    card = simulate.model_card(corner)
    netlist = os.path.abspath(netlists.write_cell(CELL, flavour, build_folder("netlists", flavour)))
    return Context(flavour, corner, found, f".include {card}\n.temp {found.temperature:g}", netlist,
                   (card, netlist), netlists.cell_name(CELL, flavour), build_folder("runs"), build_folder("cache"),
                   jobs)


def with_cells(found, names):
    """the same context on a netlist that holds the named kit cells"""
    netlist = os.path.abspath(netlists.write_cells(names, found.flavour, build_folder("netlists", found.flavour)))
    return dataclasses.replace(found, netlist=netlist, inputs=(*found.inputs[:-1], netlist))


def for_signoff(flavour, corner, header_file, netlist, folder, jobs=None):
    # signoff's header already sets the model card and the corner's temperature
    found = conditions.read_conditions(flavour, corner)
    return Context(flavour, corner, found, f".include {header_file}", netlist, (header_file, netlist),
                   netlists.cell_name(CELL, flavour), os.path.join(folder, "runs"), None, jobs)
