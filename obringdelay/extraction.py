import os
import re
import shutil
import subprocess

from . import files
from .errors import ObringdelayError

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "magic", "extract.tcl")
LOG_LINES = 15


class ExtractionError(ObringdelayError):
    pass


# kit paths

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractionError("PDK_ROOT is not set")
    return root


def magic_rc():
    path = os.path.join(pdk_root(), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not os.path.isfile(path):
        raise ExtractionError(f"{path}: Magic startup file not found")
    return path


def layout_path(cell):
    library, separator, _ = cell.partition("__")
    if not separator or not library:
        raise ExtractionError(f"cell {cell}: expected a kit name such as sky130_fd_sc_hd__inv_1")
    path = os.path.join(pdk_root(), "sky130A", "libs.ref", library, "mag", f"{cell}.mag")
    if not os.path.isfile(path):
        raise ExtractionError(f"{path}: layout not found")
    return path


# netlist reading

def netlist_lines(netlist_text):
    """the netlist's statements with continuations joined, failing on any line that Magic does not write"""
    statements = []
    for line in netlist_text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise ExtractionError(f"continuation with nothing to continue: {line}")
            statements[-1] += " " + line[1:].strip()
            continue
        if not re.match(r"(\.subckt\s|\.ends\b|[xXcCrR]\S*\s)", line):
            raise ExtractionError(f"netlist line not understood: {line}")
        statements.append(line)
    return statements


def ports(netlist_text, cell):
    for line in netlist_lines(netlist_text):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            return fields[2:]
    raise ExtractionError(f"netlist has no .subckt {cell} line")


def device_sizes(netlist_text):
    """{model: [(w, l), ...]} in micrometres, which Magic writes without a unit for the models' .option scale=1.0u"""
    sizes = {}
    for line in netlist_lines(netlist_text):
        if line[0] not in "xX":
            continue
        fields = line.split()
        nodes_and_model = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        if len(nodes_and_model) < 2 or "w" not in parameters or "l" not in parameters:
            raise ExtractionError(f"device line without a model, w or l: {line}")
        try:
            size = float(parameters["w"]), float(parameters["l"])
        except ValueError:
            raise ExtractionError(f"device line with a w or l that is not a plain number: {line}")
        sizes.setdefault(nodes_and_model[-1], []).append(size)
    return sizes


def element_count(netlist_text, letters, what):
    count = 0
    for line in netlist_lines(netlist_text):
        if line[0] in letters:
            if len(line.split()) != 4:
                raise ExtractionError(f"{what} line not understood: {line}")
            count += 1
    return count


def capacitor_count(netlist_text):
    return element_count(netlist_text, "cC", "capacitor")


def resistor_count(netlist_text):
    return element_count(netlist_text, "rR", "resistor")


def check_netlist(netlist_text, cell):
    ports(netlist_text, cell)
    capacitor_count(netlist_text)
    resistor_count(netlist_text)
    if not any(re.match(r"\.ends\b", line, re.IGNORECASE) for line in netlist_lines(netlist_text)):
        raise ExtractionError(f"netlist of {cell} has no .ends")
    if not device_sizes(netlist_text):
        raise ExtractionError(f"netlist of {cell} has no devices")


def sort_elements(netlist_text):
    """the netlist with its capacitor and resistor lines each sorted by nodes and value and numbered afresh from 0"""
    lines = netlist_text.splitlines()
    for letter in "CR":
        places = [index for index, line in enumerate(lines) if line[:1].upper() == letter]
        bodies = sorted(lines[index].split(None, 1)[1].strip() for index in places)
        for number, (index, body) in enumerate(zip(places, bodies)):
            lines[index] = f"{letter}{number} {body}"
    return "\n".join(lines) + "\n"


# running magic

def log_tail(log):
    return "\n".join(log.strip().splitlines()[-LOG_LINES:])


def extract_cell(cell, folder, label):
    """extract one cell in a run folder of its own under folder/magic/label, where variants extracted side by side
    each have their label, and write folder/CELL.spice, returning its path"""
    if not shutil.which("magic"):
        raise ExtractionError("magic is not on PATH")
    rc = magic_rc()
    layout = layout_path(cell)

    run = os.path.join(folder, "magic", label, cell)
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    variables = {"EXTRACT_CELL": cell, "EXTRACT_FOLDER": os.path.dirname(layout)}
    # magic waits on its console after a script error, so it is given no standard input
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, SCRIPT], cwd=run,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, env={**os.environ, **variables})
    log = result.stdout + result.stderr
    with open(os.path.join(run, "magic.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise ExtractionError(f"magic on {cell} exited with {result.returncode}\n{log_tail(log)}")

    written = os.path.join(run, f"{cell}.spice")
    if not os.path.isfile(written):
        raise ExtractionError(f"magic wrote no {written}\n{log_tail(log)}")
    with open(written) as handle:
        text = handle.read()
    try:
        check_netlist(text, cell)
    except ExtractionError as error:
        raise ExtractionError(f"{written}: {error}\n{log_tail(log)}")
    # magic lists the parasitic elements in an order that changes from run to run, so they are sorted to keep the
    # netlist text the same for the same layout
    return files.replace_text(os.path.join(folder, f"{cell}.spice"), sort_elements(text))


def extract_cells(cells, folder, label):
    return [extract_cell(cell, folder, label) for cell in cells]
