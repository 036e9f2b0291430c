import dataclasses
import math
import os
from dataclasses import dataclass

from . import conditions, extraction, kits, netlists, simulate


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
    kit: kits.Kit = kits.ASAP7

    @property
    def label(self):
        return f"{self.flavour}-{self.corner}"

    def groups(self, items):
        """items shared evenly between the workers, at most POINTS_PER_SESSION to a session"""
        size = min(simulate.POINTS_PER_SESSION, math.ceil(len(items) / (self.jobs or simulate.available_cores())))
        return simulate.chunks(items, size)

    def sessions(self, sessions):
        return simulate.run_sessions(sessions, self.run_root, self.cache_folder, self.jobs, self.label)

    def session(self, name, deck, expected, inputs=None):
        """one ngspice run on the kit's models, with the kit's start-up lines"""
        return simulate.Session(name, deck, list(self.inputs if inputs is None else inputs), expected,
                                self.kit.osdi(), init=self.kit.spice_init)


CELL = kits.ASAP7.inverter


def build_folder(*parts):
    return os.path.join(os.environ.get("OBRINGDELAY_BUILD", "build"), *parts)


def cell_netlist(kit, names, flavour, corner, name="cells"):
    """one netlist of the named kit cells, prepared from the kit's netlist or extracted from its layouts, the
    extraction running under the corner's own label"""
    folder = build_folder("netlists", flavour)
    if kit.netlist_source == "kit":
        return os.path.abspath(netlists.write_cells(names, flavour, folder, name))
    # signoff simulates these very netlists and reads them from the project's own build folder
    paths = extraction.extract_cells([kit.cell_name(cell, flavour) for cell in names],
                                     os.path.join("build", flavour, "netlists"), corner)
    return os.path.abspath(netlists.join_files(paths, folder, name))


def for_characterise(flavour, corner, jobs=None):
    kit = kits.for_flavour(flavour)
    found = conditions.read_conditions(flavour, corner)
    model = kit.model_file(corner)
    netlist = cell_netlist(kit, [kit.inverter], flavour, corner, kit.cell_name(kit.inverter, flavour))
    return Context(flavour, corner, found, f".include {model}\n.temp {found.temperature:g}", netlist,
                   (model, netlist), kit.cell_name(kit.inverter, flavour), build_folder("runs"), build_folder("cache"),
                   jobs, kit)


def with_cells(found, names):
    """the same context on a netlist that holds the named kit cells"""
    netlist = cell_netlist(found.kit, names, found.flavour, found.corner)
    return dataclasses.replace(found, netlist=netlist, inputs=(*found.inputs[:-1], netlist))


def for_signoff(flavour, corner, header_file, netlist, folder, jobs=None):
    # signoff's header already sets the model card and the corner's temperature
    kit = kits.for_flavour(flavour)
    found = conditions.read_conditions(flavour, corner)
    return Context(flavour, corner, found, f".include {header_file}", netlist, (header_file, netlist),
                   kit.cell_name(kit.inverter, flavour), os.path.join(folder, "runs"), None, jobs, kit)
