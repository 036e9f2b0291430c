import json
import os
import statistics

from . import flow, params
from .errors import ObringdelayError

MODELS = {"triangle": "triangle current", "weighted_idsat": "weighted Idsat", "effective_current": "effective drive current"}
PAPER_DELAY_PCT = 0.6
PAPER_JITTER_PCT = 2.8
BINS = (-10, -5, -2, -1, -0.5, 0, 0.5, 1, 2, 5, 10)


class ReportError(ObringdelayError):
    pass


def bench_results(flavour, corner):
    # signoff writes under the project's own build folder, whatever OBRINGDELAY_BUILD says
    folder = os.path.join("build", "signoff", f"obringdelay-{flavour}-{corner}")
    points = os.path.join(folder, "spec", "chain", corner, "chain_points.json")
    verdict = os.path.join(folder, "report.json")
    for path in (points, verdict):
        if not os.path.exists(path):
            raise ReportError(f"{path}: not found; run signoff for {flavour} at {corner} first")
    with open(points) as handle:
        data = json.load(handle)
    with open(verdict) as handle:
        data["verdict"] = json.load(handle)["verdict"]
    return data


def errors_pct(points, model):
    return [(point["predicted"][model] - point["measured"]) / point["measured"] * 100 for point in points]


def histogram(values):
    edges = (float("-inf"),) + BINS + (float("inf"),)
    rows = []
    for low, high in zip(edges, edges[1:]):
        if low == float("-inf"):
            label = f"below {high:g}"
        elif high == float("inf"):
            label = f"{low:g} and above"
        else:
            label = f"{low:g} to {high:g}"
        rows.append((label, sum(1 for value in values if low <= value < high)))
    return rows


def variant_section(flavour, corner):
    data = params.read(flow.params_path(flavour, corner))
    bench = bench_results(flavour, corner)
    model = data["model"]
    run = data["run"]
    source = (f"Parameters from `{run['command']}` at commit {run['commit']}; unseen points from "
              f"`signoff run signoff/obringdelay.toml -D flavour={flavour} -D corners={corner}` "
              f"(verdict {bench['verdict']}).")
    lines = [f"## {flavour} at {corner}", "", source, ""]

    lines += ["| parameter | value |", "|---|---|",
              f"| r (fitted) | {model['r']:.4f} |",
              f"| C_L (fitted, triangle) | {model['c_load'] * 1e15:.3f} fF |",
              f"| C_L,meas (charge out of the stage 5 output pin, nominal supply, no added load) | "
              f"{model['c_load_measured'] * 1e15:.3f} fF |",
              f"| k_weight (fitted) | {model['k_weight']:.4f} |",
              f"| V_TA nmos, pmos at {data['conditions']['supply']:g} V | "
              f"{data['nominal']['nmos']['vta'] * 1e3:.1f} mV, {data['nominal']['pmos']['vta'] * 1e3:.1f} mV |",
              f"| W nmos, pmos | {data['width']['nmos']} fins, {data['width']['pmos']} fins |", ""]

    lines += [f"Errors at the {len(bench['delay'])} unseen delay points and {len(bench['jitter'])} unseen jitter "
              "points, model minus ngspice, in percent of the ngspice value. The ratio is the worst error over "
              "that point's allowance (5% or 2 ps, whichever is larger); only the triangle model is gated.", "",
              "| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |",
              "|---|---|---|---|---|---|---|"]
    for key, label in MODELS.items():
        delay = [abs(value) for value in errors_pct(bench["delay"], key)]
        jitter = [abs(value) for value in errors_pct(bench["jitter"], key)]
        prefix = "" if key == "triangle" else f"{key}_"
        lines.append(f"| {label} | {max(delay):.2f}% | {statistics.median(delay):.2f}% | "
                     f"{bench['figures'][prefix + 'delay_error_ratio']:.3f} | {max(jitter):.2f}% | "
                     f"{statistics.mean(jitter):.2f}% | {bench['figures'][prefix + 'jitter_error_ratio']:.3f} |")
    lines.append(f"| paper (HSPICE, 10-stage chain) | {PAPER_DELAY_PCT}% | | | {PAPER_JITTER_PCT}% | | |")
    lines.append("")

    lines += ["Histogram of the triangle model's errors at the unseen points (count of points a bin, percent).", "",
              "| error bin | delay | jitter |", "|---|---|---|"]
    delay_bins = histogram(errors_pct(bench["delay"], "triangle"))
    jitter_bins = histogram(errors_pct(bench["jitter"], "triangle"))
    for (label, delay_count), (_, jitter_count) in zip(delay_bins, jitter_bins):
        lines.append(f"| {label} | {delay_count} | {jitter_count} |")
    lines.append("")

    repeat = bench["repeat"]
    lines += [f"The jitter pair at {repeat['supply']:g} V and {repeat['lower']:g} V with "
              f"{repeat['load'] * 1e15:g} fF moved by {bench['figures']['jitter_repeat_shift_ps']:.3f} ps when rerun "
              "at reltol 1e-5 and a 0.2 ps step.", ""]

    training_path = os.path.join(flow.build_folder("results"), f"training_{flavour}_{corner}.json")
    with open(training_path) as handle:
        training = json.load(handle)
    level = f"{data['conditions']['delay_threshold_rise'] * 100:g}%"
    lines += ["Threshold definition. The sum of one pull-down and one pull-up stage delay (stages 5 and 6), measured "
              f"from V_TAN crossing to V_TAN crossing and at the header's rising delay threshold ({level}), for every chain "
              "run of the fit and of the bench.", "",
              f"| run | supply | added load | sum at V_TA | sum at {level} | difference |", "|---|---|---|---|---|---|"]
    for label, points in (("training", training), ("unseen", bench["delay"])):
        for point in sorted(points, key=lambda item: (item["supply"], item["load"])):
            difference = (point["sum_vta"] - point["sum_level"]) / point["sum_level"] * 100
            lines.append(f"| {label} | {point['supply']:.4f} V | {point['load'] * 1e15:g} fF | "
                         f"{point['sum_vta'] * 1e12:.3f} ps | {point['sum_level'] * 1e12:.3f} ps | {difference:+.3f}% |")
    lines.append("")
    return lines


def write(variants, output):
    lines = ["# Chain delay and jitter", "",
             "The 10-stage FO3 INVx2 chain is predicted by three stage models from the device sweeps and compared "
             "with direct ngspice runs at supply and load points that no fit used. This file is written by "
             "`obringdelay report` from the parameter files and the chain bench results of signoff.", ""]
    for variant in variants:
        flavour, _, corner = variant.partition("-")
        if not corner:
            raise ReportError(f"variant {variant}: expected FLAVOUR-CORNER")
        lines += variant_section(flavour, corner)
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    with open(output, "w") as handle:
        handle.write("\n".join(lines).rstrip("\n") + "\n")
    print(f"wrote {output}")
    return 0
