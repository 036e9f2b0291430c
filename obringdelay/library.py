import json
import os
import re
import shutil
import tomllib

from . import arcs, context, kits, liberty, params, pending
from .errors import ObringdelayError

# abc refuses a library of fewer cell classes ("Library with only 2 cell classes cannot be used"), and its
# map command fails without a NAND2 ("Please make sure that the supergate library has equivalents of AND2 or NAND2")
FUNCTIONS = 3
MAPPING_GATE = "NAND2xp5"
# a ratio to a share as characterise prints it, such as "1.14 of its share"
SHARE = re.compile(r"\d+\.\d+ of its share")


class LibraryError(ObringdelayError):
    pass


def folder(flavour, corner):
    # signoff reads the libraries from the project's own build folder, whatever OBRINGDELAY_BUILD says
    return os.path.join("build", "lib", flavour, corner)


def library_name(flavour, corner):
    return f"obringdelay_{flavour}_{corner}"


def sample_name(flavour, corner):
    return f"obringdelay_{kits.for_flavour(flavour).inverter}_{flavour}_{corner}"


def library_path(flavour, corner):
    return os.path.join(folder(flavour, corner), f"{library_name(flavour, corner)}.lib")


def sample_path(flavour, corner):
    return os.path.join(folder(flavour, corner), "sample", f"{sample_name(flavour, corner)}.lib")


def committed_sample(flavour, corner):
    return os.path.join("liberty", f"{sample_name(flavour, corner)}.lib")


def written_capacitance(capacitance, threshold=None):
    """the pin capacitances that the library writes: each pin's capacitance, rise and fall capacitance at the mean of
    its threshold charge and its full-swing charge where threshold gives one (effort.measure_threshold_capacitance
    of the same cells), else at its full-swing charge (the charge of a full swing over the swing); the side states
    keep their full-swing charge, which the effort fits count"""
    if threshold is None:
        return capacitance
    if {name: set(pins) for name, pins in threshold.items()} != {name: set(pins) for name, pins in capacitance.items()}:
        raise LibraryError("the threshold charge was measured on other cells or pins than the full-swing charge")
    return {name: {pin: {**value, **{field: (threshold[name][pin][field] + value[field]) / 2
                                     for field in ("capacitance", "rise", "fall")}}
                   for pin, value in pins.items()} for name, pins in capacitance.items()}


def liberty_cell(cell, flavour, result, pins, area):
    """the writer's view of one characterised cell; pins are the pin capacitances in farads"""
    inputs = tuple(liberty.InputPin(pin, pins[pin]["capacitance"], pins[pin]["rise"], pins[pin]["fall"])
                   for pin in cell.inputs)
    timings = tuple(liberty.Timing(group["pin"], group["sense"], group["tables"], group["when"], group["sdf_cond"])
                    for group in result["groups"])
    return liberty.LibertyCell(cell.full_name(flavour), area, inputs, cell.output, cell.function,
                               result["loads"][-1], timings, result["worst_ratio"])


def miss_text(cell_name, result):
    """the worst unseen-centre error of a cell, model or table, in the pending list's form"""
    entry, table = result["model_worst"], result["table_worst"]
    if entry["ratio"] >= table["ratio"]:
        return (f"{cell_name} {entry['pin']} {entry['edge']} {entry['quantity']} ({entry['side']}) model "
                f"{arcs.fmt_error(entry)}, {entry['ratio']:.2f} of its share")
    return (f"{cell_name} {table['pin']} {table['table']} table against the model {arcs.fmt_error(table)}, "
            f"{table['ratio']:.2f} of its share with {result['most_points']} points an axis at "
            "most")


def decide(kit_cells, results, flavour):
    """(kept cells, {left-out cell name: error}, corner reason or None)"""
    kit = kits.for_flavour(flavour)
    left_out = {cell.name: miss_text(cell.full_name(flavour), results[cell.name]) for cell in kit_cells
                if not results[cell.name]["worst_ratio"] <= 1}
    kept = [cell for cell in kit_cells if cell.name not in left_out]
    if kit.inverter in left_out:
        return kept, left_out, f"{kit.inverter} left out, so the chain, the ring and the mapping have no cell: " \
                               f"{left_out[kit.inverter]}"
    if kit.mapping == "inverters":
        return kept, left_out, None
    if MAPPING_GATE in left_out:
        return kept, left_out, f"{MAPPING_GATE} left out, and abc's mapper needs a NAND2: {left_out[MAPPING_GATE]}"
    if len({cell.function for cell in kept}) < FUNCTIONS:
        errors = "; ".join(left_out.values()) or "no cell missed"
        return kept, left_out, f"fewer than {FUNCTIONS} functions remain for abc: {errors}"
    return kept, left_out, None


def write_fragments(found, flavour, corner, cells, generator):
    """header and one fragment a cell, by the cell's short name, under the library folder, which starts empty; the
    header folder also names the sample's cell for make"""
    kit = kits.for_flavour(flavour)
    target = folder(flavour, corner)
    shutil.rmtree(target, ignore_errors=True)
    os.makedirs(os.path.join(target, "cells"))
    os.makedirs(os.path.join(target, "header"))
    with open(os.path.join(target, "header", "header.lib"), "w") as handle:
        handle.write(liberty.header_text(found, library_name(flavour, corner), generator,
                                         liberty.cell_tables([cell for _, cell in cells]), kit))
    with open(os.path.join(target, "header", "sample"), "w") as handle:
        handle.write(kit.inverter + "\n")
    for name, cell in cells:
        with open(os.path.join(target, "cells", f"{name}.lib"), "w") as handle:
            handle.write(liberty.cell_text(cell, found, kit))
    return target


def characterise_library(found, flavour, corner, kit_cells, results, capacitance, generator):
    """writes the fragments of the cells that passed, or nothing when the corner is left out"""
    kept, left_out, corner_reason = decide(kit_cells, results, flavour)
    corner_reason = kits.for_flavour(flavour).left_out_corners.get(corner, corner_reason)
    target = folder(flavour, corner)
    if corner_reason:
        shutil.rmtree(target, ignore_errors=True)
        return {"cells": [], "left_out": left_out, "corner_left_out": corner_reason, "left_out_groups": {}}
    lef_file = liberty.kit_lef(kits.for_flavour(flavour), flavour)
    written = [(cell.name, liberty_cell(cell, flavour, results[cell.name], capacitance[cell.name],
                                        liberty.read_area(lef_file, cell.full_name(flavour)))) for cell in kept]
    write_fragments(found, flavour, corner, written, generator)
    groups = {group_key(cell.full_name(flavour), group["pin"]): miss_text(cell.full_name(flavour), group)
              for cell in kept for group in results[cell.name]["left_out_groups"]}
    return {"cells": [cell.name for cell in kept], "left_out": left_out, "corner_left_out": "",
            "left_out_groups": groups}


def group_key(cell_name, pin):
    """a timing group without when that was left out, as its pending row names it after plan:arc:VARIANT:"""
    return f"{cell_name}/{pin}/no_when"


def include_text(found, command, flavour, corner, library):
    process = kits.for_flavour(flavour).process(corner)
    lines = [f"# generated by `{command}`; the corner comes from the Liberty header {found.path}", "",
             "[[corner]]", f'name = "{found.corner}"', f'process = "{process}"', f"vdd = {found.supply!r}",
             f"temp = {found.temperature!r}"]
    if library is None:
        return "\n".join(lines) + "\n"
    if library["corner_left_out"]:
        lines += ["", "[models]", f"no_liberty = {json.dumps('corner left out: ' + library['corner_left_out'])}"]
        return "\n".join(lines) + "\n"
    lines += [f'lib = ["{folder(flavour, corner)}/*.lib"]', "", "[[rebuilt]]",
              f'committed = "{committed_sample(flavour, corner)}"', f'built = "{sample_path(flavour, corner)}"']
    return "\n".join(lines) + "\n"


def read_include(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise LibraryError(f"{path}: variant include not found; run characterise for this flavour and corner")
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{path}: {error}")


def listed(label, what, key, reasons, error):
    """a part left out must stand in the pending list under its key with the measured error of the run, error as
    characterise gave it"""
    if key not in reasons:
        return [f"{label}: {what}, but {key} is not in the pending list"]
    if not (pending.ARC_ERROR.search(reasons[key]) or pending.KIT_MEDIAN.search(reasons[key])):
        return [f"{label}: {key} gives no measured error in the form characterise prints "
                "(such as +5.12% at 320 ps, 0.72 fF, or kit median 12.3%)"]
    stale = [found.group(0) for pattern in (pending.ARC_ERROR, SHARE, pending.KIT_MEDIAN)
             for found in pattern.finditer(error)
             if found.group(0) not in reasons[key]]
    if stale:
        return [f"{label}: {key} does not give the error of the last characterisation, {'; '.join(stale)}"]
    return []


def check_groups(label, built, rows):
    """a timing group left out of a written cell stands in the pending list with its measured error, and only then"""
    reasons = dict(rows)
    prefix = f"plan:arc:{label}:"
    if not isinstance(built.get("left_out_groups"), dict):
        return [f"{label}: the parameter file does not list the groups left out of Liberty; run characterise again"]
    expected = {prefix + key for key in built["left_out_groups"]}
    problems = []
    for key in sorted(expected):
        error = built["left_out_groups"][key[len(prefix):]]
        problems += listed(label, f"a group is left out ({error})", key, reasons, error)
    for key in sorted(reasons):
        if key.startswith(prefix) and key not in expected:
            problems.append(f"{label}: {key} stands in the pending list, but that group is written")
    return problems


def check_listing(label, include, rows):
    """a corner without a library stands in the pending list with its measured error, and only then"""
    reasons = dict(rows)
    key = f"plan:corner:{label}"
    left_out = include.get("models", {}).get("no_liberty")
    has_library = any(corner.get("lib") for corner in include.get("corner", []))
    if left_out is not None and has_library:
        return [f"{label}: the include has both a library and no_liberty"]
    if left_out is None and not has_library:
        return [f"{label}: the include has neither a library nor no_liberty; run characterise again"]
    if left_out is not None:
        return listed(label, f"the corner is left out ({left_out})", key, reasons, left_out)
    if key in reasons:
        return [f"{label}: {key} stands in the pending list, but the corner's library is written"]
    return []


def check_variants(labels, include_folder=os.path.join("build", "variants"), pending_path=pending.PATH,
                   params_folder=None):
    rows = pending.read(pending_path)
    params_folder = params_folder or context.build_folder("params")
    problems = []
    for label in labels:
        flavour, corner = kits.split_variant(label)
        problems += check_listing(label, read_include(os.path.join(include_folder, f"{label}.toml")), rows)
        built = params.read(os.path.join(params_folder, f"{flavour}_{corner}.toml")).get("liberty", {})
        problems += check_groups(label, built, rows)
    if problems:
        raise LibraryError("; ".join(problems))
    return len(labels)

