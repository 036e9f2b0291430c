import json
import os
import re

from . import cells, chain, context, effort, flow, library, params, pending, ring, sta, stage
from .errors import ObringdelayError


class BenchError(ObringdelayError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: this bench runs inside signoff")
    return value


def bench_flavour(netlist_path):
    with open(netlist_path) as handle:
        text = handle.read()
    found = set(re.findall(rf"^\.subckt\s+{context.CELL}_ASAP7_75t_(R|L|SL)\s", text, re.MULTILINE | re.IGNORECASE))
    if len(found) != 1:
        raise BenchError(f"{netlist_path}: expected one {context.CELL} subcircuit, found {sorted(found) or 'none'}")
    return found.pop()


def setup(jobs):
    header_file = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_PROCESS")
    supply = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))

    flavour = bench_flavour(netlist)
    data = params.read(flow.params_path(flavour, corner))
    variant = context.for_signoff(flavour, corner, header_file, netlist, folder, jobs)
    found = variant.conditions
    nominal = data["conditions"]["supply"]
    if abs(nominal - supply) > 1e-9 or abs(found.supply - supply) > 1e-9:
        raise BenchError(f"signoff's supply {supply} V differs from the parameter file's {nominal} V "
                         f"or the Liberty header's {found.supply} V")
    if abs(found.temperature - temperature) > 1e-9:
        raise BenchError(f"signoff's temperature {temperature} C differs from the Liberty header's "
                         f"{found.temperature} C")
    flow.check_variant(flow.variant_path(flavour, corner), found)
    return variant, data, flow.devices_from_params(data), nominal


def report(folder, name, record):
    with open(os.path.join(folder, name), "w") as handle:
        json.dump(record, handle, indent=1)
    for key, value in record["figures"].items():
        print(f"{key} = {value:.6g}")


def chain_bench(jobs=None):
    variant, data, devices, nominal = setup(jobs)
    runs = chain.run_chain(variant, devices, flow.unseen_targets(nominal), "unseen")
    delay_points, jitter_points, figures = flow.compare(data, devices, runs, nominal)

    upper, load = flow.REPEAT_PAIR
    pair = [(round(nominal * upper, 6), load), (round(nominal * (upper - flow.JITTER_STEP), 6), load)]
    fine = chain.run_chain(variant, devices, pair, "repeat", accuracy=chain.FINE)
    by_point = {(run.supply, run.load): run.delay for run in runs}
    reference = by_point[pair[1]] - by_point[pair[0]]
    repeated = fine[1].delay - fine[0].delay
    figures["jitter_repeat_shift_ps"] = abs(repeated - reference) * 1e12

    report(os.path.dirname(variant.run_root), "chain_points.json", {
        "flavour": variant.flavour, "corner": variant.corner, "nominal": nominal, "delay": delay_points,
        "jitter": jitter_points, "repeat": {"supply": pair[0][0], "lower": pair[1][0], "load": load,
                                            "reference": reference, "fine": repeated},
        "figures": figures})
    return 0


def ring_bench(jobs=None):
    variant, data, devices, nominal = setup(jobs)
    targets = flow.ring_targets(nominal)
    predicted = {target: flow.ring_predictions(data, devices, *target)["triangle"] for target in targets}
    runs = ring.run_ring(variant, targets, predicted)
    period_points, jitter_points, figures = flow.compare_ring(data, devices, runs, nominal)
    report(os.path.dirname(variant.run_root), "ring_points.json", {
        "flavour": variant.flavour, "corner": variant.corner, "nominal": nominal, "stages": runs[0].stages,
        "period": period_points, "jitter": jitter_points, "figures": figures})
    return 0


def held_inputs(data, kit_cells):
    """{(cell, pin): (entry, side state)} of the parameter file, each checked against the cell's function"""
    try:
        entries = data["effort"]["inputs"]
    except KeyError:
        raise BenchError(f"parameter file of {data.get('flavour')} {data.get('corner')} has no effort inputs; "
                         "run characterise again")
    by_name = {cell.name: cell for cell in kit_cells}
    held = {}
    for entry in entries:
        cell = by_name.get(entry["cell"])
        if cell is None or entry["pin"] not in cell.inputs:
            raise BenchError(f"the parameter file holds {entry['cell']} {entry['pin']}, which is no input of the kit "
                             "cells in signoff's netlist")
        states = [state for state in cell.side_states()[entry["pin"]] if state.label == entry["side"]]
        if not states:
            raise BenchError(f"{entry['cell']} {entry['pin']}: side state {entry['side']} does not make the output "
                             "follow the pin")
        held[(cell.name, entry["pin"])] = (entry, states[0])
    return held


def check_coverage(kit_cells, flavour, label, held, rows):
    """every input is played back, or stands in the pending list by cell and pin with its measured error"""
    reasons = dict(rows)
    problems = []
    for cell in kit_cells:
        for pin in cell.inputs:
            key = pending.effort_key(label, cell.full_name(flavour), pin)
            if (cell.name, pin) in held:
                if key in reasons:
                    problems.append(f"{key} stands in the pending list, but the parameter file holds the input")
            elif key not in reasons:
                problems.append(f"{cell.full_name(flavour)} {pin} is neither in the parameter file nor in the "
                                f"pending list as {key}")
            elif not pending.EFFORT_ERROR.search(reasons[key]):
                problems.append(f"{key} gives no measured error in the form characterise prints "
                                "(such as +5.62% at h = 5)")
    if problems:
        raise BenchError("; ".join(problems))


def effort_points(held, runs, tau):
    points = []
    for (name, pin), (entry, state) in held.items():
        for fanout in effort.UNSEEN_FANOUTS:
            measured = runs[(name, pin, state.label, fanout)].delay
            predicted = effort.predicted_delay(tau, entry["g"], entry["p"], fanout)
            points.append({"cell": name, "pin": pin, "side": state.label, "fanout": fanout, "measured": measured,
                           "predicted": predicted, "error_pct": (predicted - measured) / measured * 100})
    return points


def effort_bench(jobs=None):
    variant, data, _, _ = setup(jobs)
    with open(variant.netlist) as handle:
        kit_cells = cells.load_all(variant.flavour, handle.read())
    held = held_inputs(data, kit_cells)
    check_coverage(kit_cells, variant.flavour, variant.label, held, pending.read())
    if not held:
        raise BenchError(f"{variant.label}: the parameter file holds no effort input to play back")

    by_name = {cell.name: cell for cell in kit_cells}
    tau = data["effort"]["tau"]
    runs = effort.run_effort(variant, [(by_name[name], state, entry["capacitance"], effort.UNSEEN_FANOUTS)
                                       for (name, _), (entry, state) in held.items()], tau, "playback")
    points = effort_points(held, runs, tau)
    figures = {"delay_error_ratio": stage.error_ratio([point["predicted"] for point in points],
                                                      [point["measured"] for point in points]),
               "delay_relative_error_pct": stage.worst_relative_error_pct(
                   [point["predicted"] for point in points], [point["measured"] for point in points]),
               "inputs": len(held)}
    report(os.path.dirname(variant.run_root), "effort_points.json", {
        "flavour": variant.flavour, "corner": variant.corner, "tau": tau, "points": points, "figures": figures})
    return 0


def sta_bench(jobs=None):
    """OpenSTA on the FO3 and FO1 chains and opened rings, the sized path through every cell, the path of fixed
    fanouts and the loaded paths of the variant's written library, against the same circuits in ngspice on signoff's
    netlist at the header's nominal supply"""
    variant, _, _, _ = setup(jobs)
    liberty_path = library.library_path(variant.flavour, variant.corner)
    if not os.path.isfile(liberty_path):
        raise BenchError(f"{liberty_path}: no written library for {variant.label}, so nothing to time")
    with open(variant.netlist) as handle:
        kit_cells = cells.load_all(variant.flavour, handle.read())
    folder = os.path.dirname(variant.run_root)
    record = sta.time_variant(variant, kit_cells, liberty_path, folder)
    report(folder, "sta_points.json", {"flavour": variant.flavour, "corner": variant.corner, "commit": flow.commit(),
                                       **record})
    return 0


BENCHES = {"chain": chain_bench, "ring": ring_bench, "effort": effort_bench, "sta": sta_bench}
