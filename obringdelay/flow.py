import json
import os
import subprocess
import sys

from . import chain, conditions, extract, fit, netlists, params, simulate, stage

SWEEP_FACTORS = (0.900, 0.925, 0.950, 0.975, 1.000, 1.025, 1.050, 1.075, 1.100)
TRAINING_FACTORS = (0.90, 0.95, 1.00, 1.05, 1.10)
TRAINING_LOADS = (0.0, 2e-15)
UNSEEN_DELAY = [(factor, load) for factor in (0.925, 0.975, 1.025, 1.075) for load in (0.0, 1e-15, 2e-15)] + \
               [(factor, 1e-15) for factor in (0.90, 0.95, 1.00, 1.05, 1.10)]
UNSEEN_JITTER = [(factor, load) for factor in (0.975, 1.025, 1.075) for load in (0.0, 1e-15, 2e-15)]
JITTER_STEP = 0.05
REPEAT_PAIR = (1.025, 2e-15)
REPEAT_LIMIT = 0.1e-12


def build_folder(*parts):
    return os.path.join(os.environ.get("OBRINGDELAY_BUILD", "build"), *parts)


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def params_path(flavour, corner):
    return build_folder("params", f"{flavour}_{corner}.toml")


def devices_from_params(data):
    table = {device: [dict(zip(extract.QUANTITIES, row)) for row in data["sweep"][device]]
             for device in ("nmos", "pmos")}
    return extract.Devices(data["sweep"]["supplies"], table,
                           {"nmos": data["width"]["nmos"], "pmos": data["width"]["pmos"]})


def predictions(data, devices, supply, load):
    model = data["model"]
    return {
        "triangle": fit.triangle_prediction(devices, supply, load, model["r"], model["c_load"]),
        "weighted_idsat": fit.weighted_prediction(devices, supply, load, model["k_weight"],
                                                  model["c_load_measured"]),
        "effective_current": fit.effective_prediction(devices, supply, load, model["c_load_measured"]),
    }


def characterise(flavour, corner, jobs=None):
    found = conditions.read_conditions(flavour, corner)
    nominal = found.supply
    supplies = [round(nominal * factor, 6) for factor in SWEEP_FACTORS]
    run_root = build_folder("runs")
    cache_folder = build_folder("cache")

    netlist = os.path.abspath(netlists.write_cell(chain.CELL, flavour, build_folder("netlists", flavour)))
    with open(netlist) as handle:
        fins = netlists.fin_counts(handle.read())
    nmos_model, pmos_model = netlists.device_models(flavour)
    width = {"nmos": fins[nmos_model], "pmos": fins[pmos_model]}

    table = extract.sweep(flavour, corner, supplies, found, run_root, cache_folder, jobs)
    devices = extract.Devices(supplies, table, width)

    card = simulate.model_card(corner)
    header = f".include {card}\n.temp {found.temperature:g}"
    targets = [(round(nominal * factor, 6), load) for factor in TRAINING_FACTORS for load in TRAINING_LOADS]
    runs = chain.run_chain(f"chain_{flavour}_{corner}", header, netlist, [card, netlist],
                           netlists.cell_name(chain.CELL, flavour), devices, found, targets, run_root,
                           cache_folder, jobs)
    delays = {(run.supply, run.load): run.delay for run in runs}
    reference = next(run for run in runs if run.supply == round(nominal, 6) and run.load == 0.0)

    triangle = fit.fit_triangle(devices, delays, round(JITTER_STEP * nominal, 6))
    k_weight = fit.fit_weight(devices, delays, reference.load_capacitance)

    data = {
        "flavour": flavour,
        "corner": corner,
        "run": {"command": " ".join(["obringdelay", "characterise"] + sys.argv[2:]), "commit": commit(),
                "header": found.path, "model_card": card, "netlist": netlists.kit_netlist(flavour)},
        "conditions": {"supply": nominal, "temperature": found.temperature, "jitter_step": JITTER_STEP,
                       "delay_threshold_rise": chain.levels(found)[0]},
        "width": width,
        "model": {"r": triangle["r"], "c_load": triangle["c_load"], "c_load_measured": reference.load_capacitance,
                  "k_weight": k_weight, "training_delays": len(delays),
                  "training_jitters": triangle["jitter_points"]},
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

    training = []
    for run in runs:
        training.append({**run.__dict__, "predicted": predictions(data, devices, run.supply, run.load)})
    results = build_folder("results")
    os.makedirs(results, exist_ok=True)
    with open(os.path.join(results, f"training_{flavour}_{corner}.json"), "w") as handle:
        json.dump(training, handle, indent=1)
    return data, training


def unseen_targets(nominal):
    return sorted({(round(nominal * factor, 6), load) for factor, load in UNSEEN_DELAY})


def jitter_targets(nominal):
    return [(round(nominal * factor, 6), round(nominal * (factor - JITTER_STEP), 6), load)
            for factor, load in UNSEEN_JITTER]


def compare(data, devices, runs, nominal):
    """per-point errors of the three stage models at the unseen points, and the triangle error ratios"""
    delays = {(run.supply, run.load): run for run in runs}
    delay_points = []
    for (supply, load), run in sorted(delays.items()):
        delay_points.append({"supply": supply, "load": load, "measured": run.delay,
                             "sum_vta": run.sum_vta, "sum_level": run.sum_level,
                             "predicted": predictions(data, devices, supply, load)})
    jitter_points = []
    for supply, lower, load in jitter_targets(nominal):
        measured = delays[(lower, load)].delay - delays[(supply, load)].delay
        upper_model = predictions(data, devices, supply, load)
        lower_model = predictions(data, devices, lower, load)
        jitter_points.append({"supply": supply, "lower": lower, "load": load, "measured": measured,
                              "predicted": {name: lower_model[name] - upper_model[name] for name in upper_model}})
    figures = {}
    for name in ("triangle", "weighted_idsat", "effective_current"):
        prefix = "" if name == "triangle" else f"{name}_"
        figures[f"{prefix}delay_error_ratio"] = stage.error_ratio(
            [point["predicted"][name] for point in delay_points], [point["measured"] for point in delay_points])
        figures[f"{prefix}jitter_error_ratio"] = stage.error_ratio(
            [point["predicted"][name] for point in jitter_points], [point["measured"] for point in jitter_points])
    return delay_points, jitter_points, figures
