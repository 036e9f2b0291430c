import os
import re
from collections import Counter
from functools import lru_cache

from . import files, kits
from .errors import ObringdelayError

FLAVOURS = ("R", "L", "SL")
DEVICE_SUFFIX = {"R": "rvt", "L": "lvt", "SL": "slvt"}


class NetlistError(ObringdelayError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return root


def kit_netlist(flavour, kit="asap7"):
    if kit != "asap7":
        raise NetlistError(f"kit {kit}: only asap7 netlists are supported")
    if flavour not in FLAVOURS:
        raise NetlistError(f"flavour {flavour}: expected one of {', '.join(FLAVOURS)}")
    path = os.path.join(pdk_root(), "asap7", "netlist", f"asap7sc7p5t_28_{flavour}.sp")
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: kit netlist not found")
    return path


def cell_name(cell, flavour):
    return kits.for_flavour(flavour).cell_name(cell, flavour)


def device_models(flavour):
    suffix = DEVICE_SUFFIX[flavour]
    return f"nmos_{suffix}", f"pmos_{suffix}"


@lru_cache(maxsize=4)
def read_subcircuits(path):
    subcircuits = {}
    lines = []
    name = None
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
                continue
            if name is None:
                match = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
                if match:
                    name = match.group(1)
                    lines = [line]
                continue
            lines.append(line)
            if re.match(r"\.ends\b", line, re.IGNORECASE):
                subcircuits[name] = lines
                name, lines = None, []
    if name is not None:
        raise NetlistError(f"{path}: subcircuit {name} has no .ends")
    return subcircuits


def _prepare_line(line):
    # the osdi bsim-cmg is an N device and takes nfin, so W= would be an unknown parameter
    if re.match(r"M\S*\s", line):
        return "N" + re.sub(r"\s[Ww]=\S+", "", line)
    return line


def prepare_cell(cell, flavour, kit="asap7"):
    path = kit_netlist(flavour, kit)
    subcircuits = read_subcircuits(path)
    top = cell_name(cell, flavour)
    if top not in subcircuits:
        raise NetlistError(f"{path}: no subcircuit {top}")

    order = []
    pending = [top]
    while pending:
        name = pending.pop()
        if name in order:
            continue
        order.append(name)
        for line in subcircuits[name][1:]:
            if line and line[0] in "xX":
                child = line.split()[-1]
                if child not in subcircuits:
                    raise NetlistError(f"{path}: {name} instantiates unknown {child}")
                pending.append(child)

    text = []
    for name in reversed(order):
        text.extend(_prepare_line(line) for line in subcircuits[name] if not line.startswith("*"))
        text.append("")
    return "\n".join(text) + "\n"


def pins(netlist_text, cell_full_name):
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell_full_name:
            return fields[2:]
    raise NetlistError(f"no subcircuit line for {cell_full_name}")


def fin_counts(netlist_text):
    counts = Counter()
    for line in netlist_text.splitlines():
        if not re.match(r"N\S*\s", line):
            continue
        fields = line.split()
        model = fields[5]
        match = re.search(r"\snfin=(\d+)", line, re.IGNORECASE)
        if not match:
            raise NetlistError(f"device line without nfin: {line}")
        counts[model] += int(match.group(1))
    return dict(counts)


def write_cell(cell, flavour, folder, kit="asap7"):
    return write_cells([cell], flavour, folder, cell_name(cell, flavour), kit)


def write_cells(cells, flavour, folder, name="cells", kit="asap7"):
    return write_text("".join(prepare_cell(cell, flavour, kit) for cell in cells), folder, name)


def write_text(text, folder, name):
    return files.replace_text(os.path.join(folder, f"{name}.sp"), text)


def join_files(paths, folder, name="cells"):
    """one netlist that holds the text of every file, in order"""
    texts = []
    for path in paths:
        try:
            with open(path) as handle:
                texts.append(handle.read().rstrip("\n") + "\n\n")
        except OSError as error:
            raise NetlistError(f"{path}: cannot read the netlist: {error.strerror}")
    return write_text("".join(texts), folder, name)
