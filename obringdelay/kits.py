import glob
import os
import re
from dataclasses import dataclass

from . import models
from .errors import ObringdelayError


class KitError(ObringdelayError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise KitError(f"{name} is not set")
    return value


def expand(pattern, **fields):
    return pattern.format(pdk_root=environment("PDK_ROOT") if "{pdk_root}" in pattern else "",
                          flow_home=environment("FLOW_HOME") if "{flow_home}" in pattern else "", **fields)


def one_file(pattern, what):
    found = sorted(glob.glob(pattern))
    if len(found) != 1:
        raise KitError(f"{what} {pattern}: expected exactly one file, found {len(found)}")
    return found[0]


@dataclass(frozen=True)
class Kit:
    """what differs between the kits: files, names, rails, arc settings and mapping

    a kit with stage models gets its table axes from the header's delay template, scaled by the drive in the cell's
    name, and one without from the header's driver waveform and each cell's measured drive; mapping "abc" maps with
    abc, which needs three cell classes and a NAND2, and "inverters" with a techmap onto the library's inverter
    alone"""
    name: str
    flavours: dict
    corners: dict
    cells: tuple
    inverter: str
    cell_pattern: str
    drive_pattern: str
    header_pattern: str
    model_pattern: str
    model_devices: tuple | None
    osdi_pattern: str | None
    spice_init: tuple
    power: str
    ground: str
    rails: dict
    pg_types: dict
    lef_pattern: str
    netlist_source: str
    arc_steps: tuple
    table_points: int
    stage_models: bool
    mapping: str
    left_out_corners: dict
    signoff_pattern: str
    # whether input pins are written by library.written_capacitance's threshold rule, or at their full-swing charge
    threshold_capacitance: bool = False

    def check(self, flavour=None, corner=None):
        if flavour is not None and flavour not in self.flavours:
            raise KitError(f"kit {self.name}: flavour {flavour!r} is not one of {', '.join(self.flavours)}")
        if corner is not None and corner not in self.corners:
            raise KitError(f"kit {self.name}: corner {corner!r} is not one of {', '.join(self.corners)}")

    def process(self, corner):
        self.check(corner=corner)
        return self.corners[corner]

    def cell_name(self, cell, flavour):
        return self.cell_pattern.format(cell=cell, flavour=flavour)

    def drive(self, name):
        match = re.search(self.drive_pattern, name)
        if not match:
            raise KitError(f"{name}: no drive strength in the cell name")
        whole, fraction = match.group("whole"), match.groupdict().get("fraction")
        return float(f"0.{whole}") if fraction else float(whole)

    def header_path(self, flavour, corner):
        self.check(flavour, corner)
        pattern = expand(self.header_pattern, flavour=self.flavours[flavour], corner=corner,
                         process=self.corners[corner].upper())
        return one_file(pattern, "Liberty header")

    def model_file(self, corner):
        """the model card, or for a kit whose model library is a set of sections, a file of the section's
        parameters and the subcircuits of model_devices alone"""
        process = self.process(corner)
        path = one_file(expand(self.model_pattern, process=process.upper()), "device models")
        if self.model_devices is None:
            return path
        target = os.path.join(os.environ.get("OBRINGDELAY_BUILD", "build"), "models", self.name, f"{process}.spice")
        try:
            return os.path.abspath(models.write_subset(path, process, self.model_devices, target))
        except models.ModelError as error:
            raise KitError(str(error)) from None

    def osdi(self):
        if self.osdi_pattern is None:
            return None
        return one_file(expand(self.osdi_pattern), "OSDI module")

    def lef_path(self, flavour):
        self.check(flavour)
        return one_file(expand(self.lef_pattern, flavour=flavour), "LEF")

    def signoff_name(self, flavour, corner):
        """the name that signoff gives a variant's run, as its configuration sets it"""
        return self.signoff_pattern.format(flavour=flavour, corner=corner)


ASAP7 = Kit(
    name="asap7",
    flavours={"R": "RVT", "L": "LVT", "SL": "SLVT"},
    corners={"tt": "tt", "ss": "ss", "ff": "ff"},
    cells=("INVx2", "INVx8", "NAND2xp5", "NOR3xp33", "AOI22xp5", "XNOR2xp5"),
    inverter="INVx2",
    cell_pattern="{cell}_ASAP7_75t_{flavour}",
    drive_pattern=r"x(?P<fraction>p?)(?P<whole>\d+)$",
    header_pattern="{flow_home}/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_{flavour}_{process}_nldm_*.lib.gz",
    model_pattern="{pdk_root}/asap7/models/ngspice/7nm_{process}.pm",
    model_devices=None,
    osdi_pattern="{pdk_root}/asap7/models/osdi/bsimcmg.osdi",
    spice_init=(),
    power="VDD",
    ground="VSS",
    rails={"VDD": "vdd", "VSS": "0"},
    pg_types={"VDD": "primary_power", "VSS": "primary_ground"},
    lef_pattern="{flow_home}/platforms/asap7/lef/asap7sc7p5t_28_{flavour}_1x_*.lef",
    netlist_source="kit",
    arc_steps=(0.5e-12, 4e-12),
    # the plan's 13 points an axis cannot hold the table share, which INVx2 at R tt needs up to 20 loads for
    table_points=25,
    stage_models=True,
    mapping="abc",
    left_out_corners={},
    signoff_pattern="obringdelay-{flavour}-{corner}",
    # OpenSTA takes one lumped capacitance a pin for a driver's delay and for the slew that it hands on, and a pin
    # is worth most behind the slowest edge, where its output switches before its input crosses (reference manual,
    # "Driver waveform and pin capacitance")
    threshold_capacitance=True,
)

# the kit's start-up file asks for hspice compatibility; loading its whole model section takes 8 s a run, so runs
# load the section's parameters and the subcircuits of the two devices of the inverters alone
SKY130HD = Kit(
    name="sky130hd",
    flavours={"sky130hd": "hd"},
    corners={"tt_025C_1v80": "tt", "ss_100C_1v60": "ss", "ff_n40C_1v95": "ff"},
    cells=("inv_1", "inv_2", "inv_4", "inv_8", "inv_16"),
    inverter="inv_1",
    cell_pattern="sky130_fd_sc_hd__{cell}",
    drive_pattern=r"_(?P<whole>\d+)$",
    header_pattern="{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
    model_pattern="{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice",
    model_devices=("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"),
    osdi_pattern=None,
    spice_init=("set ngbehavior=hsa", "set ng_nomodcheck"),
    power="VPWR",
    ground="VGND",
    rails={"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"},
    pg_types={"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"},
    lef_pattern="{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
    netlist_source="magic",
    arc_steps=(1e-12, 10e-12),
    # inv_16 at ss_100C_1v60 needs more than 25 points an axis to hold the table share at slow inputs
    table_points=33,
    stage_models=False,
    mapping="inverters",
    # signoff measures the median against the kit's tables, which the project never reads, so a corner that misses
    # it is named here with the measured figure and its library is not written
    left_out_corners={"ff_n40C_1v95": "kit median 20.65% against the 10% for extracted netlists (signoff's reference "
                                      "check of the library characterised without this entry in a copy of commit "
                                      "232236f)"},
    signoff_pattern="sky130hd-{corner}",
    # OpenSTA times no sky130 path yet, so its pins keep their full-swing charge
    threshold_capacitance=False,
)

KITS = {kit.name: kit for kit in (ASAP7, SKY130HD)}


def for_flavour(flavour):
    found = [kit for kit in KITS.values() if flavour in kit.flavours]
    if len(found) != 1:
        known = ", ".join(flavour for kit in KITS.values() for flavour in kit.flavours)
        raise KitError(f"flavour {flavour!r}: not a flavour of any kit ({known})")
    return found[0]


def split_variant(label):
    """(flavour, corner) of a variant such as R-ss or sky130hd-ss_100C_1v60"""
    flavour, _, corner = label.partition("-")
    if not corner:
        raise KitError(f"variant {label}: expected FLAVOUR-CORNER, such as R-ss")
    if flavour not in flavours():
        raise KitError(f"variant {label}: unknown flavour {flavour}; the flavours are {', '.join(flavours())}")
    kit = for_flavour(flavour)
    if corner not in kit.corners:
        raise KitError(f"variant {label}: unknown corner {corner}; the corners of {kit.name} are "
                       f"{', '.join(kit.corners)}")
    return flavour, corner


def flavours():
    return [flavour for kit in KITS.values() for flavour in kit.flavours]


def corners():
    return [corner for kit in KITS.values() for corner in kit.corners]
