import dataclasses
import json
import os
import subprocess

from . import (arcs, cells, chain, conditions, context, effort, extract, fit, kits, library, liberty, netlists, params,
               ring, stage)
from .errors import ObringdelayError

SWEEP_FACTORS = (0.900, 0.925, 0.950, 0.975, 1.000, 1.025, 1.050, 1.075, 1.100)
TRAINING_FACTORS = (0.90, 0.95, 1.00, 1.05, 1.10)
TRAINING_LOADS = (0.0, 2e-15)
UNSEEN_DELAY = [(factor, load) for factor in (0.925, 0.975, 1.025, 1.075) for load in (0.0, 1e-15, 2e-15)] + \
               [(factor, 1e-15) for factor in (0.90, 0.95, 1.00, 1.05, 1.10)]
UNSEEN_JITTER = [(factor, load) for factor in (0.975, 1.025, 1.075) for load in (0.0, 1e-15, 2e-15)]
RING_FACTORS = (0.925, 0.975, 1.000, 1.025, 1.075)
JITTER_STEP = 0.05
REPEAT_PAIR = (1.025, 2e-15)
REPEAT_LIMIT = 0.1e-12
MODELS = ("triangle", "triangle_constant", "weighted_idsat", "effective_current")
FIGURE_PREFIX = {"triangle": "", "triangle_constant": "constant_", "weighted_idsat": "weighted_idsat_",
                 "effective_current": "effective_current_"}
VARIANT_KEYS = {"name", "process", "vdd", "temp"}


class FlowError(ObringdelayError):
    pass


build_folder = context.build_folder


def commit():
    try:
        # a run from a changed work tree is marked -dirty, so no figure names a commit that did not make it
        return subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def write_file(path, lines):
    try:
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        with open(path, "w") as handle:
            handle.write("\n".join(lines).rstrip("\n") + "\n")
    except OSError as error:
        raise FlowError(f"{path}: cannot write the file: {error.strerror}")
    print(f"wrote {path}")


def params_path(flavour, corner):
    return build_folder("params", f"{flavour}_{corner}.toml")


def variant_path(flavour, corner):
    # signoff reads the include from the project's own build folder, whatever OBRINGDELAY_BUILD says
    return os.path.join("build", "variants", f"{flavour}-{corner}.toml")


def devices_from_params(data, degree=extract.SMOOTHING_DEGREE):
    table = {device: [dict(zip(extract.QUANTITIES, row)) for row in data["sweep"][device]]
             for device in ("nmos", "pmos")}
    return extract.Devices(data["sweep"]["supplies"], table,
                           {"nmos": data["width"]["nmos"], "pmos": data["width"]["pmos"]}, degree)


def fitted_loads():
    """least and greatest added load a stage of the chain's training and unseen points and of the ring's"""
    loads = [*TRAINING_LOADS, *(load for _, load in UNSEEN_DELAY), *(load for _, load in UNSEEN_JITTER),
             ring.RING_LOAD]
    return min(loads), max(loads)


def load_range(data):
    try:
        least, greatest = data["model"]["added_loads"]
    except (KeyError, TypeError, ValueError):
        raise FlowError(f"parameter file of {data.get('flavour')} {data.get('corner')} gives no model.added_loads "
                        "pair; run characterise again")
    return least, greatest


def triangle_models(data):
    nominal = data["conditions"]["supply"]
    found = {}
    for name in ("triangle", "triangle_constant"):
        try:
            table = data["model"][name]
            found[name] = fit.Triangle(table["r"], table["c_load"], table["gamma_1"], table["gamma_2"], nominal,
                                       table["rho_1"], table["rho_2"])
        except KeyError as error:
            raise FlowError(f"parameter file of {data.get('flavour')} {data.get('corner')} has no model.{name} "
                            f"entry {error}; run characterise again")
    return found


def predictions(data, devices, supply, load):
    """chain delay of every stage model"""
    model = data["model"]
    triangles = triangle_models(data)
    return {
        "triangle": fit.triangle_prediction(devices, supply, load, triangles["triangle"]),
        "triangle_constant": fit.triangle_prediction(devices, supply, load, triangles["triangle_constant"]),
        "weighted_idsat": fit.weighted_prediction(devices, supply, load, model["k_weight"],
                                                  model["c_load_measured"]),
        "effective_current": fit.effective_prediction(devices, supply, load, model["c_load_measured"]),
    }


def ring_predictions(data, devices, supply, load, stages=stage.RING_STAGES):
    """ring period of every stage model; the chain forms give N (t_DPD + t_DPU) at 2N stages"""
    stage.check_ring_stages(stages)
    model = data["model"]
    triangles = triangle_models(data)
    return {
        "triangle": fit.triangle_ring(devices, supply, load, triangles["triangle"], stages),
        "triangle_constant": fit.triangle_ring(devices, supply, load, triangles["triangle_constant"], stages),
        "weighted_idsat": fit.weighted_prediction(devices, supply, load, model["k_weight"],
                                                  model["c_load_measured"]) * 2 * stages / stage.STAGES,
        "effective_current": fit.effective_prediction(devices, supply, load,
                                                      model["c_load_measured"]) * 2 * stages / stage.STAGES,
    }


def write_variant(found, command, built=None):
    path = variant_path(found.flavour, found.corner)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(library.include_text(found, command, found.flavour, found.corner, built))
    return path


def check_variant(path, found):
    corners = library.read_include(path).get("corner")
    keys = set(corners[0]) if isinstance(corners, list) and len(corners) == 1 else set()
    if not VARIANT_KEYS <= keys <= VARIANT_KEYS | {"lib"}:
        raise FlowError(f"{path}: expected one [[corner]] with {', '.join(sorted(VARIANT_KEYS))} and an optional lib")
    corner = corners[0]
    expected = {"name": found.corner, "process": kits.for_flavour(found.flavour).process(found.corner),
                "vdd": found.supply, "temp": found.temperature}
    for key, value in expected.items():
        if corner[key] != value:
            raise FlowError(f"{path}: {key} is {corner[key]!r}, but the Liberty header {found.path} gives {value!r}")
    return corner


def characterise(flavour, corner, jobs=None):
    """device sweeps, chain runs, stage fits, effort and the library of a flavour and corner; a kit without stage
    models gets its library alone"""
    if not kits.for_flavour(flavour).stage_models:
        return characterise_cells(flavour, corner, jobs), []
    variant = context.for_characterise(flavour, corner, jobs)
    found = variant.conditions
    nominal = found.supply
    supplies = [round(nominal * factor, 6) for factor in SWEEP_FACTORS]
    command = f"obringdelay characterise --flavour {flavour} --corner {corner}"

    with open(variant.netlist) as handle:
        fins = netlists.fin_counts(handle.read())
    nmos_model, pmos_model = netlists.device_models(flavour)
    width = {"nmos": fins[nmos_model], "pmos": fins[pmos_model]}

    table = extract.sweep(variant, supplies)
    devices = extract.Devices(supplies, table, width)

    targets = [(round(nominal * factor, 6), load) for factor in TRAINING_FACTORS for load in TRAINING_LOADS]
    runs = chain.run_chain(variant, devices, targets)
    delays = {(run.supply, run.load): run.delay for run in runs}
    reference = next(run for run in runs if run.supply == round(nominal, 6) and run.load == 0.0)

    step = round(JITTER_STEP * nominal, 6)
    triangle, jitter_count = fit.fit_triangle(devices, delays, step, nominal, fit.CHOSEN)
    constant, _ = fit.fit_triangle(devices, delays, step, nominal, fit.PAPER)
    k_weight = fit.fit_weight(devices, delays, reference.load_capacitance)

    cell_context = context.with_cells(variant, variant.kit.cells)
    with open(cell_context.netlist) as handle:
        kit_cells = cells.load_all(flavour, handle.read())
    # an FO3 inverter stage is about 4 tau, which sizes the first effort windows
    efforts, capacitance = effort.characterise_effort(cell_context, kit_cells, reference.stage_inner / 4)

    # the arcs run behind the chain's own edge, which the library's header gives as its driver waveform
    waveform = chain.driver_waveform(variant, devices)
    found = dataclasses.replace(found, waveform=waveform)
    arc_context = dataclasses.replace(cell_context, conditions=found)
    # a driver's 50% crossing waits for the charge that its pins draw up to the input threshold, and its output edge
    # carries their full-swing charge to the end, which the next stage takes as its slew; NLDM gives a pin one
    # capacitance for both lookups, so a pin is written at the mean of the two. The threshold charge is taken behind
    # the slowest edge of the header's index, the output on the lightest load that a cell meets in a netlist of these
    # cells, one pin of the lightest input
    slowest = conditions.delay_template(found).index_1[-1] * found.time_unit
    lightest_pin = min(pin["capacitance"] for pins in capacitance.values() for pin in pins.values())
    threshold = (effort.measure_threshold_capacitance(arc_context, kit_cells, slowest, lightest_pin)
                 if variant.kit.threshold_capacitance else None)
    written = library.written_capacitance(capacitance, threshold)
    lightest = min(pin["capacitance"] for pins in written.values() for pin in pins.values())
    grids = arcs.template_grids(found, kit_cells, lightest)
    guesses = arcs.effort_guesses(kit_cells, efforts["tau"], capacitance[effort.INVERTER]["A"]["capacitance"])
    arc_results, _, settings_check = arcs.characterise_arcs(arc_context, kit_cells, grids, guesses, liberty.Table,
                                                            arcs.template_bands(found, kit_cells, grids))
    built = library.characterise_library(found, flavour, corner, kit_cells, arc_results, written, command)

    data = {
        "flavour": flavour,
        "corner": corner,
        "run": {"command": command, "commit": commit(), "header": found.path,
                "model_card": variant.inputs[0], "netlist": netlists.kit_netlist(flavour)},
        "conditions": {"supply": nominal, "temperature": found.temperature, "jitter_step": JITTER_STEP,
                       "delay_threshold_rise": chain.levels(found)[0]},
        "width": width,
        "model": {"c_load_measured": reference.load_capacitance, "k_weight": k_weight,
                  "added_loads": list(fitted_loads()),
                  "training_delays": len(delays), "training_jitters": jitter_count,
                  "triangle_form": fit.CHOSEN.label, "triangle_constant_form": fit.PAPER.label,
                  "triangle": {key: value for key, value in triangle.as_table().items() if key != "nominal"},
                  "triangle_constant": {key: value for key, value in constant.as_table().items()
                                        if key != "nominal"}},
        "effort": efforts,
        "driver_waveform": {"levels": list(waveform.levels), "times": list(waveform.times)},
        "written_pins": {"rule": f"mean of the threshold charge at {slowest * 1e12:g} ps into "
                                 f"{lightest_pin * 1e15:.4g} fF and the full-swing charge"
                                 if threshold else "full-swing charge",
                         "cells": {name: {pin: {"capacitance": value["capacitance"], "rise_capacitance": value["rise"],
                                                "fall_capacitance": value["fall"]} for pin, value in pins.items()}
                                   for name, pins in written.items()}},
        "liberty": built,
        "pins": {name: {pin: {"capacitance": value["capacitance"], "rise_capacitance": value["rise"],
                              "fall_capacitance": value["fall"], "states": value["states"]}
                        for pin, value in pins.items()} for name, pins in capacitance.items()},
        "nominal": {device: {name: devices.at(device, name, nominal) for name in extract.QUANTITIES}
                    for device in ("nmos", "pmos")},
        "sweep": {"columns": list(extract.QUANTITIES), "supplies": supplies,
                  **{device: [[row[name] for name in extract.QUANTITIES] for row in table[device]]
                     for device in ("nmos", "pmos")}},
        "smoothed": {device: {name: devices.coefficients[device][name] for name in extract.QUANTITIES}
                     for device in ("nmos", "pmos")},
    }
    os.makedirs(os.path.dirname(params_path(flavour, corner)), exist_ok=True)
    params.write(params_path(flavour, corner), data)
    write_variant(found, command, built)

    training = []
    for run in runs:
        training.append({**run.__dict__, "sum_vta": run.sum_vta, "sum_level": run.sum_level,
                         "predicted": predictions(data, devices, run.supply, run.load)})
    results = build_folder("results")
    os.makedirs(results, exist_ok=True)
    with open(os.path.join(results, f"training_{flavour}_{corner}.json"), "w") as handle:
        json.dump(training, handle, indent=1)
    write_arc_results(flavour, corner, arc_results, settings_check)
    return data, training


def write_arc_results(flavour, corner, arc_results, settings_check):
    results = build_folder("results")
    os.makedirs(results, exist_ok=True)
    with open(os.path.join(results, f"arcs_{flavour}_{corner}.json"), "w") as handle:
        json.dump(arcs.summary(arc_results), handle, indent=1)
    with open(os.path.join(results, f"arc_settings_{flavour}_{corner}.json"), "w") as handle:
        json.dump(settings_check, handle, indent=1)


def characterise_cells(flavour, corner, jobs=None):
    """pin capacitance, drive, arcs and library of the kit's cells, with the load axis of each cell from its drive"""
    variant = context.for_characterise(flavour, corner, jobs)
    kit, found = variant.kit, variant.conditions
    command = f"obringdelay characterise --flavour {flavour} --corner {corner}"

    cell_context = context.with_cells(variant, kit.cells)
    with open(cell_context.netlist) as handle:
        kit_cells = cells.load_all(flavour, handle.read())
    capacitance = effort.measure_capacitance(cell_context, kit_cells, found.supply)
    lightest = min(pin["capacitance"] for pins in capacitance.values() for pin in pins.values())
    drive = arcs.measure_drive(cell_context, kit_cells, lightest)
    grids = arcs.drive_grids(found, drive, lightest)
    arc_results, _, settings_check = arcs.characterise_arcs(cell_context, kit_cells, grids, arcs.drive_guesses(drive),
                                                            liberty.Table)
    built = library.characterise_library(found, flavour, corner, kit_cells, arc_results, capacitance, command)

    data = {
        "flavour": flavour,
        "corner": corner,
        "kit": kit.name,
        "run": {"command": command, "commit": commit(), "header": found.path, "models": variant.inputs[0],
                "netlist": cell_context.netlist},
        "conditions": {"supply": found.supply, "temperature": found.temperature,
                       "max_transition": found.max_transition},
        "liberty": built,
        "pins": {name: {pin: {"capacitance": value["capacitance"], "rise_capacitance": value["rise"],
                              "fall_capacitance": value["fall"], "states": value["states"]}
                        for pin, value in pins.items()} for name, pins in capacitance.items()},
        "drive": drive,
    }
    os.makedirs(os.path.dirname(params_path(flavour, corner)), exist_ok=True)
    params.write(params_path(flavour, corner), data)
    write_variant(found, command, built)
    write_arc_results(flavour, corner, arc_results, settings_check)
    return data


def unseen_targets(nominal):
    return sorted({(round(nominal * factor, 6), load) for factor, load in UNSEEN_DELAY})


def jitter_targets(nominal):
    return [(round(nominal * factor, 6), round(nominal * (factor - JITTER_STEP), 6), load)
            for factor, load in UNSEEN_JITTER]


def ring_targets(nominal):
    return [(round(nominal * factor, 6), ring.RING_LOAD) for factor in RING_FACTORS]


def ring_jitter_pairs(nominal):
    """(V, V - step) pairs of the ring grid, one step of JITTER_STEP V_nom apart"""
    supplies = [supply for supply, _ in ring_targets(nominal)]
    return fit.jitter_pairs(supplies, round(JITTER_STEP * nominal, 6))


def model_figures(points, kind):
    figures = {}
    for name in MODELS:
        predicted = [point["predicted"][name] for point in points]
        measured = [point["measured"] for point in points]
        figures[f"{FIGURE_PREFIX[name]}{kind}_error_ratio"] = stage.error_ratio(predicted, measured)
        if kind == "jitter" or name.startswith("triangle"):
            figures[f"{FIGURE_PREFIX[name]}{kind}_relative_error_pct"] = stage.worst_relative_error_pct(
                predicted, measured)
    return figures


def compare(data, devices, runs, nominal):
    """per-point errors of the stage models at the unseen chain points, and their error ratios"""
    delays = {(run.supply, run.load): run for run in runs}
    delay_points = []
    for (supply, load), run in sorted(delays.items()):
        delay_points.append({"supply": supply, "load": load, "measured": run.delay,
                             "pull_down_vta": run.pull_down_vta, "pull_up_vta": run.pull_up_vta,
                             "pull_down_level": run.pull_down_level, "pull_up_level": run.pull_up_level,
                             "sum_vta": run.sum_vta, "sum_level": run.sum_level,
                             "predicted": predictions(data, devices, supply, load)})
    jitter_points = []
    for supply, lower, load in jitter_targets(nominal):
        measured = delays[(lower, load)].delay - delays[(supply, load)].delay
        upper_model = predictions(data, devices, supply, load)
        lower_model = predictions(data, devices, lower, load)
        jitter_points.append({"supply": supply, "lower": lower, "load": load, "measured": measured,
                              "predicted": {name: lower_model[name] - upper_model[name] for name in upper_model}})
    figures = {**model_figures(delay_points, "delay"), **model_figures(jitter_points, "jitter")}
    return delay_points, jitter_points, figures


def compare_ring(data, devices, runs, nominal):
    """per-point errors of the stage models at the ring supplies, and their error ratios"""
    periods = {run.supply: run for run in runs}
    period_points = []
    for supply, run in sorted(periods.items()):
        period_points.append({"supply": supply, "load": run.load, "stages": run.stages, "measured": run.period,
                              "window": run.window,
                              "predicted": ring_predictions(data, devices, supply, run.load, run.stages)})
    jitter_points = []
    predicted = {point["supply"]: point["predicted"] for point in period_points}
    for supply, lower in ring_jitter_pairs(nominal):
        jitter_points.append({"supply": supply, "lower": lower, "load": periods[supply].load,
                              "measured": periods[lower].period - periods[supply].period,
                              "predicted": {name: predicted[lower][name] - predicted[supply][name]
                                            for name in MODELS}})
    if not jitter_points:
        raise FlowError("the ring grid holds no pair of supplies one jitter step apart")
    figures = {**model_figures(period_points, "period"), **model_figures(jitter_points, "jitter")}
    return period_points, jitter_points, figures
