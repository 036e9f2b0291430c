import contextlib
import csv
import json
import math
import os
import statistics
import tomllib
from concurrent.futures import ProcessPoolExecutor

from . import arcs, conditions, effort, extract, fit, flow, kits, liberty, library, params, sta
from .errors import ObringdelayError

MODELS = {"triangle": "triangle current, r and C_L quadratic in V", "triangle_constant": "triangle current, constant C_L",
          "weighted_idsat": "weighted Idsat", "effective_current": "effective drive current"}
PAPER_DELAY_PCT = 0.6
PAPER_JITTER_PCT = 2.8
BINS = (-10, -5, -2, -1, -0.5, 0, 0.5, 1, 2, 5, 10)
STUDY_VARIANTS = ("SL-ff", "L-ff", "R-tt")
SMOOTHINGS = {2: "quadratic smoothing", 3: "cubic smoothing", None: "per-supply V_TA and K"}
# the form of the first slice, which the leave-out study set beside the chosen one
FORMER = fit.Form(0, "quadratic")
STUDY_FORMS = [(degree, fit.Form(r_terms, load, weights)) for degree in SMOOTHINGS for r_terms in (0, 1, 2)
               for load in fit.LOADS for weights in fit.WEIGHTS]


class ReportError(ObringdelayError):
    pass


def signoff_folder(flavour, corner):
    # signoff writes under the project's own build folder, whatever OBRINGDELAY_BUILD says
    return os.path.join("build", "signoff", kits.for_flavour(flavour).signoff_name(flavour, corner))


def read_json(path, missing):
    """the file's data; missing says what makes the file when it is not there"""
    try:
        with open(path) as handle:
            return json.load(handle)
    except FileNotFoundError:
        raise ReportError(f"{path}: not found; {missing}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: {error}")


def bench_results(flavour, corner, bench):
    folder = signoff_folder(flavour, corner)
    points = os.path.join(folder, "spec", bench, corner, f"{bench}_points.json")
    verdict = os.path.join(folder, "report.json")
    for path in (points, verdict):
        if not os.path.exists(path):
            raise ReportError(f"{path}: not found; run signoff for {flavour} at {corner} first")
    try:
        with open(points) as handle:
            data = json.load(handle)
        with open(verdict) as handle:
            data["verdict"] = json.load(handle)["verdict"]
    except (json.JSONDecodeError, KeyError) as error:
        raise ReportError(f"{folder}: cannot read the {bench} bench results: {error}")
    return data


def errors_pct(points, model):
    return [(point["predicted"][model] - point["measured"]) / point["measured"] * 100 for point in points]


def histogram(values, bins=BINS):
    edges = (float("-inf"),) + tuple(bins) + (float("inf"),)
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


def histogram_table(columns, bins=BINS, axis="error bin (%)"):
    """columns: {heading: values}; one row a bin"""
    binned = {heading: histogram(values, bins) for heading, values in columns.items()}
    labels = [label for label, _ in next(iter(binned.values()))]
    lines = [f"| {axis} | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for row, label in enumerate(labels):
        lines.append(f"| {label} | " + " | ".join(str(binned[heading][row][1]) for heading in columns) + " |")
    return lines


def sources(flavour, corner, data, bench):
    run = data["run"]
    return (f"Parameters from `{run['command']}` at commit {run['commit']}; ngspice results from the {bench} bench of "
            f"`signoff run signoff/obringdelay.toml -D flavour={flavour} -D corners={corner}` "
            f"(verdict {bench_results(flavour, corner, bench)['verdict']}).")


def model_table(points, jitters, figures, kind):
    lines = [f"| model | {kind} worst | {kind} median | {kind} ratio | jitter worst | jitter mean | jitter ratio |",
             "|---|---|---|---|---|---|---|"]
    for key, label in MODELS.items():
        main = [abs(value) for value in errors_pct(points, key)]
        jitter = [abs(value) for value in errors_pct(jitters, key)]
        prefix = flow.FIGURE_PREFIX[key]
        lines.append(f"| {label} | {max(main):.2f}% | {statistics.median(main):.2f}% | "
                     f"{figures[prefix + kind + '_error_ratio']:.3f} | {max(jitter):.2f}% | "
                     f"{statistics.mean(jitter):.2f}% | {figures[prefix + 'jitter_error_ratio']:.3f} |")
    return lines


def chain_section(flavour, corner):
    data = params.read(flow.params_path(flavour, corner))
    bench = bench_results(flavour, corner, "chain")
    model = data["model"]
    quadratic, constant = model["triangle"], model["triangle_constant"]
    nominal = data["conditions"]["supply"]
    lines = [f"## {flavour} at {corner}", "", sources(flavour, corner, data, "chain"), ""]

    lines += ["| parameter | r and C_L quadratic in V | constant C_L |", "|---|---|---|",
              f"| r at V_nom | {quadratic['r']:.4f} | {constant['r']:.4f} |",
              f"| rho_1, rho_2 | {quadratic['rho_1']:.4f}, {quadratic['rho_2']:.4f} | 0, 0 |",
              f"| C_L at V_nom | {quadratic['c_load'] * 1e15:.3f} fF | {constant['c_load'] * 1e15:.3f} fF |",
              f"| gamma_1, gamma_2 | {quadratic['gamma_1']:.4f}, {quadratic['gamma_2']:.4f} | 0, 0 |", "",
              f"C_L,meas (charge out of the stage 5 output pin at {nominal:g} V, no added load) is "
              f"{model['c_load_measured'] * 1e15:.3f} fF, and k_weight is {model['k_weight']:.4f}. At {nominal:g} V, "
              f"V_TA is {data['nominal']['nmos']['vta'] * 1e3:.1f} mV (NMOS) and "
              f"{data['nominal']['pmos']['vta'] * 1e3:.1f} mV (PMOS), with {data['width']['nmos']} and "
              f"{data['width']['pmos']} fins.", ""]

    lines += [f"Errors at the {len(bench['delay'])} unseen delay points and {len(bench['jitter'])} unseen jitter "
              "points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, "
              "of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is "
              "gated.", ""]
    lines += model_table(bench["delay"], bench["jitter"], bench["figures"], "delay")
    lines += [f"| paper (HSPICE, 10-stage chain) | {PAPER_DELAY_PCT}% | | | {PAPER_JITTER_PCT}% | | |", ""]

    repeat = bench["repeat"]
    lines += [f"The jitter pair at {repeat['supply']:g} V and {repeat['lower']:g} V with "
              f"{repeat['load'] * 1e15:g} fF moved by {bench['figures']['jitter_repeat_shift_ps']:.3f} ps when run "
              "again at reltol 1e-5 and a 0.2 ps step.", ""]

    training = characterise_results("training", flavour, corner)
    runs = training + bench["delay"]
    level = f"{data['conditions']['delay_threshold_rise'] * 100:g}%"
    worst = max(abs(run["sum_vta"] - run["sum_level"]) / run["sum_level"] * 100 for run in runs)
    lines += [f"Threshold definition, stages 5 (pull-down) and 6 (pull-up), with no added load. t_DPD runs from "
              f"the input crossing V_TAN to the output crossing V - V_TAP, t_DPU from V - V_TAP to V_TAN, and both "
              f"are measured again at the delay threshold ({level}). Over all {len(runs)} chain runs of the fit and "
              f"of the bench, the two sums differ by at most {worst:.3f}%.", "",
              f"| supply | t_DPD at V_TA | t_DPU at V_TA | t_DPD at {level} | t_DPU at {level} | sum difference |",
              "|---|---|---|---|---|---|"]
    for run in sorted((run for run in runs if run["load"] == 0.0), key=lambda item: item["supply"]):
        difference = (run["sum_vta"] - run["sum_level"]) / run["sum_level"] * 100
        lines.append(f"| {run['supply']:.4f} V | {run['pull_down_vta'] * 1e12:.3f} ps | "
                     f"{run['pull_up_vta'] * 1e12:.3f} ps | {run['pull_down_level'] * 1e12:.3f} ps | "
                     f"{run['pull_up_level'] * 1e12:.3f} ps | {difference:+.3f}% |")
    lines.append("")
    return lines


def ring_section(flavour, corner):
    data = params.read(flow.params_path(flavour, corner))
    bench = bench_results(flavour, corner, "ring")
    lines = [f"## {flavour} at {corner}", "", sources(flavour, corner, data, "ring"), ""]

    lines += ["| supply | period, ngspice | period, r(V) and C_L(V) | error | period, constant C_L | error | "
              "frequency, ngspice | frequency, r(V) and C_L(V) |", "|---|---|---|---|---|---|---|---|"]
    for point in bench["period"]:
        quadratic, constant = point["predicted"]["triangle"], point["predicted"]["triangle_constant"]
        lines.append(f"| {point['supply']:.4f} V | {point['measured'] * 1e12:.2f} ps | {quadratic * 1e12:.2f} ps | "
                     f"{(quadratic / point['measured'] - 1) * 100:+.2f}% | {constant * 1e12:.2f} ps | "
                     f"{(constant / point['measured'] - 1) * 100:+.2f}% | {1e-9 / point['measured']:.4f} GHz | "
                     f"{1e-9 / quadratic:.4f} GHz |")
    lines += ["", "| supply step | jitter, ngspice | jitter, r(V) and C_L(V) | error | jitter, constant C_L | error |",
              "|---|---|---|---|---|---|"]
    for point in bench["jitter"]:
        quadratic, constant = point["predicted"]["triangle"], point["predicted"]["triangle_constant"]
        lines.append(f"| {point['supply']:.4f} to {point['lower']:.4f} V | {point['measured'] * 1e12:.3f} ps | "
                     f"{quadratic * 1e12:.3f} ps | {(quadratic / point['measured'] - 1) * 100:+.2f}% | "
                     f"{constant * 1e12:.3f} ps | {(constant / point['measured'] - 1) * 100:+.2f}% |")
    lines += ["", "Errors of every stage model over the ring points. Only the first row is gated.", ""]
    lines += model_table(bench["period"], bench["jitter"], bench["figures"], "period")
    lines.append("")
    return lines


def summary(variants, bench, kind):
    lines = [f"| variant | {kind} ratio | jitter ratio | jitter worst | constant C_L: {kind} ratio | jitter ratio | "
             "jitter worst |", "|---|---|---|---|---|---|---|"]
    for variant in variants:
        figures = bench_results(*conditions.split_variant(variant), bench)["figures"]
        lines.append(f"| {variant} | {figures[kind + '_error_ratio']:.3f} | {figures['jitter_error_ratio']:.3f} | "
                     f"{figures['jitter_relative_error_pct']:.2f}% | {figures['constant_' + kind + '_error_ratio']:.3f} | "
                     f"{figures['constant_jitter_error_ratio']:.3f} | "
                     f"{figures['constant_jitter_relative_error_pct']:.2f}% |")
    return lines + [""]


def by_flavour(variants):
    """{flavour: [corner, ...]} in the order given"""
    grouped = {}
    for variant in variants:
        flavour, corner = conditions.split_variant(variant)
        grouped.setdefault(flavour, []).append(corner)
    return grouped


def flavour_histograms(variants, bench, kind):
    lines = []
    for flavour, corners in by_flavour(variants).items():
        results = [bench_results(flavour, corner, bench) for corner in corners]
        main = [point for result in results for point in result[kind]]
        jitter = [point for result in results for point in result["jitter"]]
        lines += [f"### {flavour} ({', '.join(corners)})", "",
                  f"{len(main)} {kind} and {len(jitter)} jitter points, model minus ngspice in percent of ngspice.",
                  ""]
        lines += histogram_table({f"{kind}, r(V) and C_L(V)": errors_pct(main, "triangle"),
                                  f"{kind}, constant C_L": errors_pct(main, "triangle_constant"),
                                  "jitter, r(V) and C_L(V)": errors_pct(jitter, "triangle"),
                                  "jitter, constant C_L": errors_pct(jitter, "triangle_constant")})
        lines.append("")
    return lines


def training_set(flavour, corner, degree=extract.SMOOTHING_DEGREE):
    """devices smoothed to the degree, training delays, C_L,meas at no added load, nominal supply and jitter step"""
    data = params.read(flow.params_path(flavour, corner))
    runs = characterise_results("training", flavour, corner)
    nominal = data["conditions"]["supply"]
    delays = {(run["supply"], run["load"]): run["delay"] for run in runs}
    measured = {run["supply"]: run["load_capacitance"] for run in runs if run["load"] == 0.0}
    return (flow.devices_from_params(data, degree), delays, measured, nominal,
            round(data["conditions"]["jitter_step"] * nominal, 6))


def leave_out_job(job):
    variant, degree, form = job
    devices, delays, measured, nominal, step = training_set(*conditions.split_variant(variant), degree)
    folds = fit.leave_one_supply_out(devices, delays, step, nominal, form, measured)
    return fit.fold_worst(folds, True), fit.fold_worst(folds, False)


def leave_out_study(variants):
    """{(degree, form): {variant: (inner worst, end worst)}} of every form the study sets side by side"""
    jobs = [(variant, degree, form) for degree, form in STUDY_FORMS for variant in variants]
    with ProcessPoolExecutor() as pool:
        found = list(pool.map(leave_out_job, jobs))
    table = {}
    for (variant, degree, form), worst in zip(jobs, found):
        table.setdefault((degree, form), {})[variant] = worst
    return table


def form_text(degree, form):
    return f"{SMOOTHINGS[degree]}, {form.label}"


def leave_out_lines(variants, table):
    inner = {key: [table[key][variant][0]["jitter_relative_pct"] for variant in variants] for key in table}
    chosen = fit.least_worst(inner)
    characterised = (extract.SMOOTHING_DEGREE, fit.CHOSEN)
    lines = ["### Leave one training supply out", "",
             "Every form below is fitted to the training runs without one training supply at a time and predicts "
             "the delays at that supply and the jitters of the pairs it belongs to, all of them measured training "
             "runs. No unseen point enters. An inner fold leaves out a supply between two others, as every unseen "
             "point lies between training supplies; an end fold leaves out the lowest or highest supply, so its "
             "prediction extrapolates. Each variant column gives the worst relative jitter error over the inner "
             "folds; the last three columns give the largest over the variants of that figure, of the inner folds' "
             "delay ratio and of the end folds' worst relative jitter error. The form chosen is the one whose "
             "largest inner-fold jitter error over the variants is least.", "",
             "| smoothing of V_TA and K, form | " + " | ".join(variants) + " | inner jitter worst | inner delay ratio "
             "| end jitter worst |", "|---" * (len(variants) + 4) + "|"]
    for key in table:
        cells = " | ".join(f"{value:.2f}%" for value in inner[key])
        delay = max(table[key][variant][0]["delay_ratio"] for variant in variants)
        end = max(table[key][variant][1]["jitter_relative_pct"] for variant in variants)
        mark = " (chosen)" if key == chosen else ""
        lines.append(f"| {form_text(*key)}{mark} | {cells} | {max(inner[key]):.2f}% | {delay:.3f} | {end:.2f}% |")
    verdict = ("which is the form characterise fits and signoff gates" if chosen == characterised else
               f"which is not the form characterise fits ({form_text(*characterised)})")
    lines += ["", f"The leave-out choice is {form_text(*chosen)}, {verdict}.", ""]
    return lines


def smoothing_lines(variants):
    lines = ["### Smoothing of V_TA and K in supply", "",
             "Largest residual of the smoothed value at the nine device sweep supplies, quadratic against cubic in V.",
             "", "| variant | device | V_TA, quadratic | V_TA, cubic | K, quadratic | K, cubic |", "|---|---|---|---|---|---|"]
    for variant in variants:
        data = params.read(flow.params_path(*conditions.split_variant(variant)))
        fitted = {degree: flow.devices_from_params(data, degree) for degree in (2, 3)}
        for device in ("nmos", "pmos"):
            residual = {}
            for degree, devices in fitted.items():
                rows = list(zip(devices.supplies, devices.table[device]))
                residual[("vta", degree)] = max(abs(devices.at(device, "vta", v) - row["vta"]) for v, row in rows)
                residual[("k", degree)] = max(abs(devices.at(device, "k", v) / row["k"] - 1) for v, row in rows)
            lines.append(f"| {variant} | {device.upper()} | {residual[('vta', 2)] * 1e3:.3f} mV | "
                         f"{residual[('vta', 3)] * 1e3:.3f} mV | {residual[('k', 2)] * 100:.3f}% | "
                         f"{residual[('k', 3)] * 100:.3f}% |")
    return lines + [""]


def load_lines(variants):
    lines = ["### The load's supply dependence", "",
             "At every training supply: C_L,meas(V), the charge out of the stage 5 output pin over one swing with no "
             "added load, against the fitted C_L(V) of the chosen form and of the first slice's form (r constant, "
             "C_L quadratic in V); and the delay per fF of added load a stage, (D(2 fF) - D(0)) / 2 fF of the "
             "10-stage chain, in ngspice and in each model. The delay per fF depends on the devices and r alone, so "
             "a model whose delay per fF drifts with supply has its load carry the difference.", ""]
    for variant in variants:
        devices, delays, measured, nominal, step = training_set(*conditions.split_variant(variant))
        models = {"chosen": fit.fit_triangle(devices, delays, step, nominal, fit.CHOSEN)[0],
                  "former": fit.fit_triangle(devices, delays, step, nominal, FORMER)[0]}
        lines += [f"{variant}: chosen form r = {models['chosen'].r:.4f}, rho_1 = {models['chosen'].rho_1:.4f}, "
                  f"rho_2 = {models['chosen'].rho_2:.4f}, gamma_1 = {models['chosen'].gamma_1:.4f}, gamma_2 = "
                  f"{models['chosen'].gamma_2:.4f}; first slice's form r = {models['former'].r:.4f}, gamma_1 = "
                  f"{models['former'].gamma_1:.4f}, gamma_2 = {models['former'].gamma_2:.4f}.", "",
                  "| supply | C_L,meas | C_L(V), chosen | C_L(V), first slice's | delay per fF, ngspice | model over "
                  "ngspice, chosen | first slice's |", "|---|---|---|---|---|---|---|"]
        loads = sorted({load for _, load in delays})
        for supply in sorted(measured):
            slope = (delays[(supply, loads[-1])] - delays[(supply, loads[0])]) / (loads[-1] - loads[0])
            ratio = {name: (fit.triangle_prediction(devices, supply, loads[-1], model)
                            - fit.triangle_prediction(devices, supply, loads[0], model)) / (loads[-1] - loads[0])
                     / slope for name, model in models.items()}
            lines.append(f"| {supply / nominal:.2f} V_nom | {measured[supply] * 1e15:.3f} fF | "
                         f"{models['chosen'].load(supply, 0.0) * 1e15:.3f} fF | "
                         f"{models['former'].load(supply, 0.0) * 1e15:.3f} fF | {slope * 1e-3:.3f} ps | "
                         f"{ratio['chosen']:.4f} | {ratio['former']:.4f} |")
        lines.append("")
    return lines


def study_lines(variants):
    studied = [variant for variant in STUDY_VARIANTS if variant in variants]
    commits = sorted({params.read(flow.params_path(*conditions.split_variant(variant)))["run"]["commit"]
                      for variant in variants})
    lines = ["## Where the jitter error comes from", "",
             "Figures from the training runs and the device sweeps of `obringdelay characterise` at commit "
             f"{', '.join(commits)}, refitted by `obringdelay report`; no unseen point enters this section. The "
             "saturation law is the linear (alpha = 1) law throughout.", ""]
    lines += leave_out_lines(variants, leave_out_study(variants))
    if studied:
        lines += smoothing_lines(studied) + load_lines(studied)
    return lines


DOCUMENTS = {
    "chain": ("delay", "Chain delay and jitter",
              "The 10-stage FO3 INVx2 chain is predicted by four stage models from the device sweeps and compared "
              "with direct ngspice runs at supply and load points that no fit used. The triangle current model with "
              "r and C_L quadratic in supply is the gated one, and the paper's constant C_L is fitted beside it."),
    "ring": ("period", "Ring oscillator period and jitter",
             "The 11-stage FO3 INVx2 ring is predicted as P = 11 (t_DPD + t_DPU) from the chain's fitted stage models "
             "and compared with direct ngspice runs of the ring at five supplies with no added load, none of which a "
             "fit used. Jitter is the period change for a supply step down of 5% of nominal."),
}


def fanout_text(fanout):
    return f"{fanout:g}"


def effort_section(flavour, corner):
    data = params.read(flow.params_path(flavour, corner))
    bench = bench_results(flavour, corner, "effort")
    efforts = data["effort"]
    tau = efforts["tau"]
    played = {}
    for point in bench["points"]:
        played.setdefault((point["cell"], point["pin"]), []).append(point)
    lines = [f"## {flavour} at {corner}", "", sources(flavour, corner, data, "effort"), "",
             f"tau is {tau * 1e12:.3f} ps. The characterisation column gives the worst of the fit's own unseen fanouts "
             f"(h = {', '.join(map(fanout_text, efforts['unseen_fanouts']))}) and the playback column the worst of the "
             "same fanouts run again by signoff, model minus ngspice in percent of ngspice.", "",
             "| cell | pin | side state | sense | C_in | g | p | g, long channel | characterisation | playback |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for entry in efforts["inputs"]:
        worst = entry["worst_unseen"]
        playback = max(played.get((entry["cell"], entry["pin"]), []), key=lambda point: abs(point["error_pct"]),
                       default=None)
        if playback is None:
            raise ReportError(f"{flavour} {corner}: the effort bench played no point of {entry['cell']} {entry['pin']}")
        long_channel = effort.LONG_CHANNEL.get(entry["cell"])
        lines.append(f"| {entry['cell']} | {entry['pin']} | {entry['side']} | {entry['sense']} | "
                     f"{entry['capacitance'] * 1e15:.4f} fF | {entry['g']:.3f} | {entry['p']:.3f} | "
                     f"{'' if long_channel is None else f'{long_channel:.3f}'} | "
                     f"{worst['error_pct']:+.2f}% at h = {worst['fanout']:g} | "
                     f"{playback['error_pct']:+.2f}% at h = {playback['fanout']:g} |")
    lines.append("")
    if efforts["left_out"]:
        lines += ["Inputs left out, because the fit missed an unseen fanout by more than the chain's allowance:", "",
                  "| cell | pin | side state | error | ratio |", "|---|---|---|---|---|"]
        for entry in efforts["left_out"]:
            worst = entry["worst_unseen"]
            lines.append(f"| {entry['cell']} | {entry['pin']} | {entry['side']} | {worst['error_pct']:+.2f}% at "
                         f"h = {worst['fanout']:g} | {worst['ratio']:.3f} |")
        lines.append("")
    else:
        lines += ["No input was left out.", ""]

    several = [entry for entry in efforts["inputs"] + efforts["left_out"] if len(entry["choice"]) > 1]
    if several:
        lines += [f"Side states at h = {effort.CHOICE_FANOUT}, mean of the rising and falling output delay. The "
                  "slowest is used.", "", "| cell | pin | side state | delay |", "|---|---|---|---|"]
        for entry in several:
            for label, delay in entry["choice"].items():
                lines.append(f"| {entry['cell']} | {entry['pin']} | {label}{' (used)' if label == entry['side'] else ''} "
                             f"| {delay * 1e12:.3f} ps |")
        lines.append("")
    return lines


def effort_document(variants):
    lines = ["# Logical effort", "",
             "Every input of the six kit cells is driven through two copies of the same cell in the same side state, "
             "and every loaded stage carries h times the pin's input capacitance in all. The delay, the mean of the "
             f"rising and falling output, is fitted as d = tau (g h + p) over h = "
             f"{', '.join(map(fanout_text, effort.FANOUTS))}, with tau from INVx2 (g = 1). The long-channel g for a "
             "mobility ratio of 2 is given as a comparison only. This file is written by `obringdelay report` from "
             "the parameter files and the effort bench results of signoff, and each section names the runs that "
             "made it.", "", "## Summary", "",
             "The playback ratio is the worst, over every input held and h = "
             f"{', '.join(map(fanout_text, effort.UNSEEN_FANOUTS))}, of each point's error over its allowance (5% or "
             "2 ps, whichever is larger). At most 1 passes.", "",
             "| variant | tau | inputs held | left out | playback ratio | playback worst |", "|---|---|---|---|---|---|"]
    for variant in variants:
        flavour, corner = conditions.split_variant(variant)
        data = params.read(flow.params_path(flavour, corner))
        figures = bench_results(flavour, corner, "effort")["figures"]
        lines.append(f"| {variant} | {data['effort']['tau'] * 1e12:.3f} ps | {len(data['effort']['inputs'])} | "
                     f"{len(data['effort']['left_out'])} | {figures['delay_error_ratio']:.3f} | "
                     f"{figures['delay_relative_error_pct']:.2f}% |")
    lines += ["", "## Histograms per flavour", ""]
    for flavour, corners in by_flavour(variants).items():
        points = [point for corner in corners for point in bench_results(flavour, corner, "effort")["points"]]
        lines += [f"### {flavour} ({', '.join(corners)})", "",
                  f"{len(points)} playback points, model minus ngspice in percent of ngspice.", ""]
        lines += histogram_table({"delay": [point["error_pct"] for point in points]})
        lines.append("")
    for variant in variants:
        lines += effort_section(*conditions.split_variant(variant))
    return lines


def signoff_report(flavour, corner):
    """signoff's report.json of a variant, refused where the include gives a library that is missing from build/ or
    newer than the report"""
    path = os.path.join(signoff_folder(flavour, corner), "report.json")
    data = read_json(path, f"run signoff for {flavour} at {corner} first")
    if library_left_out(flavour, corner) is None:
        written = library.library_path(flavour, corner)
        if not os.path.exists(written):
            raise ReportError(f"{written}: not found, so {path} cannot be matched to it; run characterise for "
                              f"{flavour} at {corner} first")
        if os.path.getmtime(path) < os.path.getmtime(written):
            raise ReportError(f"{path} is older than the library it judges, {written}; run signoff for {flavour} at "
                              f"{corner} again")
    return data


def results_path(name, flavour, corner):
    return os.path.join(flow.build_folder("results"), f"{name}_{flavour}_{corner}.json")


def characterise_results(name, flavour, corner):
    return read_json(results_path(name, flavour, corner), f"run characterise for {flavour} at {corner} first")


def arc_results(flavour, corner):
    return characterise_results("arcs", flavour, corner)


def settings_check(flavour, corner):
    return characterise_results("arc_settings", flavour, corner)


def arc_usage(results):
    """{cell: usage summed over its side states}; the slowest-state groups cost nothing of their own"""
    found = {}
    for cell, result in results.items():
        total = {"transients": 0, "cpu_seconds": 0.0, "cpu_rise": 0.0, "cpu_fall": 0.0}
        for group in result["groups"]:
            if group["side"] == arcs.SLOWEST:
                continue
            for key in total:
                total[key] += group["usage"][key]
        found[cell] = total
    return found


def time_lines(variants):
    lines = ["## Where the arc time goes", "",
             "ngspice CPU time of the arc runs of each variant, by cell and by the output edge whose window a time "
             "step fell in. A session's CPU time is shared between its points by their time steps, and a point's "
             "between its two edges the same way; a point taken from the cache keeps the time of the run that made "
             "it. The settings check runs the first side state of every cell's first input again at the four "
             f"corners and the middle of its grid, at reltol {arcs.TIGHTER['reltol']:g} and "
             f"{arcs.TIGHTER['step_scale']:g} times the time step, and every delay and slew must stay within 0.1% or "
             f"0.05 ps of the flow's run (reltol {arcs.SETTINGS['reltol']:g} and the step bounds of the arc "
             "testbench).", "",
             "| variant | transients | CPU time | rise windows | fall windows | settings check: points, worst "
             "ratio, CPU time |", "|---|---|---|---|---|---|"]
    for variant in variants:
        flavour, corner = conditions.split_variant(variant)
        usage = arc_usage(arc_results(flavour, corner))
        check = settings_check(flavour, corner)
        worst = check["worst"]
        total = {key: sum(cell[key] for cell in usage.values()) for key in ("transients", "cpu_seconds", "cpu_rise",
                                                                          "cpu_fall")}
        lines.append(f"| {variant} | {total['transients']} | {total['cpu_seconds']:.0f} s | "
                     f"{total['cpu_rise']:.0f} s | {total['cpu_fall']:.0f} s | {check['points']}, "
                     f"{worst['ratio']:.3f} ({worst['cell']} {worst['pin']} {worst['edge']} {worst['quantity']}, "
                     f"{arcs.fmt_error(worst)}), {check['cpu_seconds']:.0f} s |")
    lines += ["", "By cell, over the variants above:", "",
              "| cell | transients | CPU time | share | CPU time a transient | rise windows | fall windows |",
              "|---|---|---|---|---|---|---|"]
    cells = {}
    for variant in variants:
        for cell, spent in arc_usage(arc_results(*conditions.split_variant(variant))).items():
            total = cells.setdefault(cell, {key: 0 for key in spent})
            for key, value in spent.items():
                total[key] += value
    everything = sum(spent["cpu_seconds"] for spent in cells.values())
    for cell, spent in cells.items():
        lines.append(f"| {cell} | {spent['transients']} | {spent['cpu_seconds']:.0f} s | "
                     f"{spent['cpu_seconds'] / everything * 100:.1f}% | "
                     f"{spent['cpu_seconds'] / spent['transients']:.3f} s | {spent['cpu_rise']:.0f} s | "
                     f"{spent['cpu_fall']:.0f} s |")
    return lines + [""]


def library_changes(before, after):
    """prints the entry of each cell that moved most between two libraries, against 0.1% or 0.05 ps, and the worst"""
    entries, apart = liberty.table_changes(liberty.library_cells(before)[0], liberty.library_cells(after)[0],
                                          arcs.SETTINGS_SHARE)
    for cell in dict.fromkeys(entry["cell"] for entry in entries):
        worst = arcs.worst_entry([entry for entry in entries if entry["cell"] == cell])
        print(f"{cell}: {worst['ratio']:.3f} ({worst['pin']} {worst['when'] or 'no when'} {worst['table']}, "
              f"{(worst['predicted'] - worst['measured']) * 1e12:+.4f} ps from {worst['measured'] * 1e12:.4f} ps at "
              f"{worst['slew'] * 1e12:g} ps, {worst['load'] * 1e15:g} fF)")
    worst = arcs.worst_entry(entries)
    print(f"{len(entries)} entries at points both tables hold, largest change {worst['ratio']:.3f} of 0.1% or "
          f"0.05 ps; {apart} entries at points only one table holds are not compared")
    return 0


def kit_median(flavour, corner):
    """the reference check's median against the kit's tables, or None where the corner has no library"""
    figures = signoff_report(flavour, corner)["figures"]
    found = [value for key, value in figures.items() if key.startswith(f"kit_median_error_{corner}_")
             and key.endswith("_pct") and "constraints" not in key]
    if len(found) > 1:
        raise ReportError(f"{flavour} {corner}: signoff's report gives {len(found)} kit medians")
    return found[0] if found else None


def arc_points(results, kind):
    """every unseen-centre entry of the model or the table, of every cell, pin and side state"""
    return [{**entry, "cell": cell, "pin": group["pin"], "side": group["side"]} for cell, result in results.items()
            for group in result["groups"] for entry in group[f"{kind}_points"]]


def relative_pct(entry):
    return (entry["predicted"] - entry["measured"]) / abs(entry["measured"]) * 100


def worst_text(entries, quantity):
    chosen = [entry for entry in entries if entry["quantity"] == quantity]
    worst = arcs.worst_entry(chosen)
    median = statistics.median(abs(relative_pct(entry)) for entry in chosen)
    return f"{worst['ratio']:.3f} ({arcs.fmt_error(worst)}) / {median:.2f}%"


def arcs_section(flavour, corner):
    data = params.read(flow.params_path(flavour, corner))
    results = arc_results(flavour, corner)
    run = data["run"]
    verdict = signoff_report(flavour, corner)["verdict"]
    lines = [f"## {flavour} at {corner}", "",
             f"Arc runs, models and tables from `{run['command']}` at commit {run['commit']}; the kit median from "
             f"`signoff run signoff/obringdelay.toml -D flavour={flavour} -D corners={corner}` (verdict {verdict}).",
             ""]
    built = data["liberty"]
    if built["corner_left_out"]:
        lines += [f"The corner is left out of Liberty: {built['corner_left_out']}.", ""]
    for name, error in built["left_out"].items():
        lines += [f"{name} is left out: {error}.", ""]
    for key, error in built["left_out_groups"].items():
        lines += [f"The group without when of {key.rsplit('/', 1)[0]} is left out: {error}.", ""]

    lines += [f"Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps "
              f"against the model on the dense grid: as written, with the training grid's points alone, and with at "
              f"most {arcs.PLAN_POINTS} points an axis.", "",
              "| cell | pin | when | sense | table | points (slew x load) | as written | training grid | "
              f"{arcs.PLAN_POINTS} at most |", "|---|---|---|---|---|---|---|---|---|"]
    for cell, result in results.items():
        for group in result["groups"]:
            for table, size in group["sizes"].items():
                worst = group["refinement"][table]
                lines.append(f"| {cell} | {group['pin']} | {when_text(group)} | {group['sense']} | {table} | "
                             f"{size[0]} x {size[1]} | {worst['ratio']:.3f} | {worst['bare_ratio']:.2f} | "
                             f"{worst['plan_ratio']:.2f} |")
    lines += ["", "| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | "
              "worst model ratio |", "|---|---|---|---|---|---|---|---|"]
    for cell, result in results.items():
        for group in result["groups"]:
            if group["side"] == arcs.SLOWEST:
                continue
            usage = group["usage"]
            worst = arcs.worst_entry(group["model_points"])
            lines.append(f"| {cell} | {group['pin']} | {group['side']} | {usage['transients']} | "
                         f"{usage['cpu_seconds']:.1f} s | {usage['cpu_rise']:.1f} s | {usage['cpu_fall']:.1f} s | "
                         f"{worst['ratio']:.3f} ({worst['edge']} {worst['quantity']}) |")
    lines += [""] + glitch_lines(results)
    return lines


def when_text(group):
    if group["side"] == arcs.SLOWEST:
        return "none (slowest state)"
    return group["when"] or "none"


def glitch_points(results):
    """(cell, pin, side state, edge, [(slew, load)]) of every edge whose output crossed a threshold more than once"""
    return [(cell, group["pin"], group["side"], edge, points) for cell, result in results.items()
            for group in result["groups"] for edge, points in group["glitches"].items() if points]


def glitch_summary(results):
    """points with a glitch on either edge, and the cells they are in"""
    points = {(cell, pin, side, *point) for cell, pin, side, _, found in glitch_points(results) for point in found}
    cells = sorted({point[0] for point in points})
    return f"{len(points)} ({', '.join(cells)})" if points else "0"


def glitch_lines(results):
    found = glitch_points(results)
    if not found:
        return ["No output crossed a threshold more than once at any training point or centre.", ""]
    lines = ["Points whose output crossed a threshold more than once inside the edge's window, timed at the final "
             "transition:", "", "| cell | pin | side state | output edge | points | slew, load |",
             "|---|---|---|---|---|---|"]
    for cell, pin, side, edge, points in found:
        where = "; ".join(f"{slew * 1e12:g} ps, {load * 1e15:g} fF" for slew, load in points)
        lines.append(f"| {cell} | {pin} | {side} | {edge} | {len(points)} | {where} |")
    return lines + [""]


def band_lines(variants):
    lines = ["## Light-load band", "",
             "Where the lightest input pin of the library leads a cell's load axis (INVx2 and INVx8), the interval "
             "from it to the kit's first load holds a training load at its geometric middle. Each cell is also run at "
             f"{arcs.BAND_LOADS} loads in geometric steps inside that interval, at every index slew and slew centre, "
             "none of which a fit uses. The table gives the worst ratio over these points, for the delays and slews "
             "of both edges, of the written table's error against ngspice, as an NLDM reader interpolates it, to "
             "the whole 5% or 2 ps. The column without the middle load judges the tables that the training grid "
             "without it gives, made from the same runs, which are the tables that the flow wrote before the middle "
             "load was added.",
             "", "| variant | cell | band (fF) | points | without the middle load | with it |", "|---|---|---|---|---|---|"]
    for variant in variants:
        for cell, result in arc_results(*conditions.split_variant(variant)).items():
            band = result.get("band")
            if band is None:
                continue
            before, after = band["without_middle"], band["with_middle"]
            lines.append(f"| {variant} | {cell} | {band['loads'][0] * 1e15:.3g} to {band['loads'][-1] * 1e15:.3g} | "
                         f"{band['points']} | {before['ratio']:.3f} ({band_text(before)}) | "
                         f"{after['ratio']:.3f} ({band_text(after)}) |")
    return lines + [""]


def band_text(entry):
    return f"{entry['edge']} {entry['quantity']} {arcs.fmt_error(entry)}"


def arcs_document(variants):
    lines = ["# Liberty arcs", "",
             "Every input and side state of the six cells is run in ngspice behind the library's driver waveform, "
             "the measured edge of an inner node of the FO3 chain, and into a lumped load on the 7 x 7 grid of the "
             "header's delay template, the load axis scaled by the drive in the cell's "
             "name, and INVx2 and INVx8 with the smallest input pin capacitance of the cells as a first load and "
             "the geometric middle between it and the kit's first load as a second, nine loads in all. A bicubic "
             "surface over log slew and log load is fitted to log(d + T_in), T_in the input edge's time to its "
             "threshold, and to log slew, and "
             "checked at the arithmetic centres of the index intervals, which no fit used. Each side state of an "
             "input with several (AOI22xp5, XNOR2xp5) is a timing group of its own with its when condition, and where "
             "the states of an input share a sense (AOI22xp5) one more group without when holds the slowest state "
             "point by point, its delay and that same state's slew, and is left out alone where it misses. Every "
             "edge is timed at its final transition, the last crossing of each threshold inside the edge's window, "
             "and an edge whose output crossed a threshold more than once is counted as a glitch. A ratio is "
             "the worst, over the centres, of each point's error over its allowance: the model's share of 4.5% or "
             "1.8 ps against ngspice, and the whole 5% or 2 ps for the table as an NLDM reader interpolates it "
             "(bilinearly). The kit median is the median error of every table entry against the kit's own tables, "
             "from signoff's reference check. This file is written by `obringdelay report` from the arc results of "
             "characterisation and signoff's report, and each section names the runs that made it.", "",
             "## Summary", "",
             "Each cell gives the worst ratio with its error and, after the slash, the median error in percent of "
             "ngspice, over every unseen centre of every cell, input and side state.", "",
             "| variant | cells written | model delay | model slew | table delay | table slew | kit median | "
             "points with a glitch |",
             "|---|---|---|---|---|---|---|---|"]
    for variant in variants:
        flavour, corner = conditions.split_variant(variant)
        data = params.read(flow.params_path(flavour, corner))
        results = arc_results(flavour, corner)
        model, table = arc_points(results, "model"), arc_points(results, "table")
        median = kit_median(flavour, corner)
        lines.append(f"| {variant} | {', '.join(data['liberty']['cells']) or 'none'} | "
                     + " | ".join(worst_text(entries, quantity) for entries in (model, table)
                                  for quantity in ("delay", "slew"))
                     + f" | {'not run' if median is None else f'{median:.2f}%'} | {glitch_summary(results)} |")
    lines += [""] + band_lines(variants) + time_lines(variants)
    lines += ["## Histograms per flavour", ""]
    for flavour, corners in by_flavour(variants).items():
        model = [entry for corner in corners for entry in arc_points(arc_results(flavour, corner), "model")]
        table = [entry for corner in corners for entry in arc_points(arc_results(flavour, corner), "table")]
        lines += [f"### {flavour} ({', '.join(corners)})", "",
                  f"{len(model)} model and {len(table)} table entries at the unseen centres, model or table minus "
                  "ngspice in percent of ngspice.", ""]
        lines += histogram_table({quantity + ", " + kind: [relative_pct(entry) for entry in entries
                                                           if entry["quantity"] == quantity]
                                  for kind, entries in (("model", model), ("table", table))
                                  for quantity in ("delay", "slew")})
        lines.append("")
    for variant in variants:
        lines += arcs_section(*conditions.split_variant(variant))
    return lines


def words(items):
    """a list in prose, such as `a`, `b` and `c`"""
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def signed(value):
    return f"{value:+.2f}%"


# the paths of a fast edge into a heavy load of pins and the tree with loaded branches: (part, column, heading, text)
LOADED_SECTIONS = (
    ("path_fo8", "FO8 path", "INVx2 into one pin, then eight",
     "INVx2 drives one INVx2 pin, and that INVx2 drives eight INVx2 pins with open outputs."),
    ("path_invx8", "INVx8 path", "NAND2xp5 into one INVx8 pin, then four",
     "NAND2xp5 A, with B tied high, drives one INVx8 pin, and that INVx8 drives four INVx8 pins with open outputs."),
    ("tree_fo2", "FO2 tree", "The FO2 tree",
     "Six INVx2 stages each drive the next stage's pin and one INVx2 whose output drives one more INVx2 pin; the "
     "last stage drives two such INVx2."),
    ("chain_fo8", "FO8 chain", "The FO8 chain",
     "Four INVx2 stages each drive the next stage's pin and seven more INVx2 pins with open outputs, the FO3 chain's "
     "form at fanout 8; the last stage drives eight INVx2 pins."),
    ("path_fo16", "FO16 path", "INVx2 into one pin, then sixteen",
     "INVx2 drives one INVx2 pin, and that INVx2 drives sixteen INVx2 pins with open outputs."),
    ("path_fo32", "FO32 path", "INVx2 into one pin, then 32",
     "INVx2 drives one INVx2 pin, and that INVx2 drives 32 INVx2 pins with open outputs."))


def kit_column(part):
    return {"chain_fo1": "FO1 chain", **{name: column for name, column, _, _ in LOADED_SECTIONS}}[part]


def sta_results(variant):
    bench = bench_results(*conditions.split_variant(variant), "sta")
    missing = [part for part in sta.PARTS if part not in bench]
    if missing:
        raise ReportError(f"the sta bench results of {variant} hold no {', '.join(missing)}; run signoff for "
                          f"{variant} again")
    return bench


def path_lines(variant, path, ties=True):
    """the cells of one variant's path, each stage's error and the whole path; ties, whether the path ties the first
    of AOI22xp5 and XNOR2xp5 that the library holds to a state that is not its slowest"""
    tied = [cell["cell"] for cell in path["cells"] if cell["not_slowest"]]
    lines = [f"### {variant}", "",
             f"Left out: {', '.join(path['left_out']) or 'none'}." + ("" if not ties else " " + (
                 f"Tied to a state that is not its slowest: {tied[0]}." if tied else
                 "The library holds neither AOI22xp5 nor XNOR2xp5, so no stage is tied to a state that is not its "
                 "slowest.")), "",
             "| stage | cell | pin | side inputs | fanout | rise: error | fall: error |",
             "|---|---|---|---|---|---|---|"]
    for cell, stage in zip(path["cells"], path["stages"]):
        side = cell["side"] + (" (not its slowest)" if cell["not_slowest"] else
                               " (its slowest)" if cell["states"] > 1 else "")
        lines.append(f"| {cell['instance']} | {cell['cell']} | {cell['pin']} | {side} | {cell['fanout']} | "
                     f"{signed(stage['rise']['error_pct'])} | {signed(stage['fall']['error_pct'])} |")
    lines += ["", f"Whole path: OpenSTA {path['sta']['rise'] * 1e12:.3f} ps against "
              f"{path['ngspice']['rise'] * 1e12:.3f} ps from a rising input, {path['sta']['fall'] * 1e12:.3f} ps "
              f"against {path['ngspice']['fall'] * 1e12:.3f} ps from a falling one.", ""]
    if "kit" in path:
        kit = path["kit"]
        lines += [f"The kit's own library ({os.path.basename(kit['library'])}) on the same netlist: OpenSTA "
                  f"{kit['sta']['rise'] * 1e12:.3f} ps ({signed(kit['errors']['rise'])}) from a rising input, "
                  f"{kit['sta']['fall'] * 1e12:.3f} ps ({signed(kit['errors']['fall'])}) from a falling one.", ""]
    return lines


def gate_text(bounds):
    """the bounds of the sta rows in prose, the lowest first"""
    by_bound = {}
    for name, bound in bounds.items():
        by_bound.setdefault(bound, []).append(f"`{name}`")
    return ", and ".join(f"at most {bound:g}% for {words(names)}" for bound, names in sorted(by_bound.items()))


def sta_document(variants):
    gates = gate_text(sta_bounds())
    lines = ["# OpenSTA timing against ngspice", "",
             "OpenSTA times twelve Verilog netlists against each variant's written library, and the same netlists run "
             "in ngspice on signoff's netlist at the header's nominal supply: the 10-stage FO3 INVx2 chain with its "
             "two shaping stages, from the input port to stage 10; the 11-stage FO3 INVx2 ring opened between its "
             "last and first stage, whose period is the lap that starts with a rising input plus the lap that "
             "starts with a falling one, against the period of the closed ring; a path through every cell of the "
             "library with its side inputs tied in Verilog; a 6-stage INVx2 chain and an 11-stage INVx2 ring whose "
             "nodes drive the next stage alone (FO1); the first design of the mixed path, with fanouts of 1, 2, 3 "
             "and 4 in turn; INVx2 into one INVx2 pin whose INVx2 drives eight; NAND2xp5 into one INVx8 pin whose "
             "INVx8 drives four; a 6-stage INVx2 tree of fanout 2 with loaded branches; a 4-stage INVx2 chain of "
             "fanout 8; and INVx2 into one INVx2 pin whose INVx2 drives sixteen or 32. The FO1 chain, the FO8 path, "
             "the tree and the last three are also timed by OpenSTA against the kit's own INVBUF library of the "
             "flavour and corner, with the same slew at the input port, against the same ngspice runs. Errors are "
             "OpenSTA minus ngspice in percent of ngspice. "
             "In ngspice the input port is driven by the library's driver waveform at the slew that OpenSTA gets. "
             f"The gated figures are the largest magnitude over the two input edges, {gates} (the reference "
             "manual gives the library's driver waveform and pin capacitance under Arcs and Liberty). This file is "
             "written by "
             "`obringdelay report` "
             "from the sta bench results of signoff, and each section names the run that made it.", "",
             "## Summary", "",
             "| variant | chain, rise / fall | ring | path, rise / fall | FO1 chain, rise / fall | FO1 ring | "
             "fanouts path, rise / fall | " +
             "".join(f"{column}, rise / fall | " for _, column, _, _ in LOADED_SECTIONS) +
             "".join(f"kit's library on the {kit_column(part)}, rise / fall | " for part in sta.KIT_PARTS) +
             "ring passes | largest SDF read-back shift | IOPATH against the table | commit | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|" + "---|" * (len(LOADED_SECTIONS) + len(sta.KIT_PARTS))]
    results = {variant: sta_results(variant) for variant in variants}
    for variant, bench in results.items():
        chain, ring, path = bench["chain"], bench["ring"], bench["path"]
        chain_fo1, ring_fo1, fanouts = bench["chain_fo1"], bench["ring_fo1"], bench["path_fanouts"]
        lines.append(f"| {variant} | {signed(chain['errors']['rise'])} / {signed(chain['errors']['fall'])} | "
                     f"{signed(ring['error'])} | {signed(path['errors']['rise'])} / {signed(path['errors']['fall'])} | "
                     f"{signed(chain_fo1['errors']['rise'])} / {signed(chain_fo1['errors']['fall'])} | "
                     f"{signed(ring_fo1['error'])} | "
                     f"{signed(fanouts['errors']['rise'])} / {signed(fanouts['errors']['fall'])} | " +
                     "".join(f"{signed(bench[part]['errors']['rise'])} / {signed(bench[part]['errors']['fall'])} | "
                             for part, _, _, _ in LOADED_SECTIONS) +
                     "".join(f"{signed(bench[part]['kit']['errors']['rise'])} / "
                             f"{signed(bench[part]['kit']['errors']['fall'])} | " for part in sta.KIT_PARTS) +
                     f"{ring['passes']} | {bench['figures']['sdf_shift_ps']:.2g} ps | "
                     f"{bench['figures']['iopath_error_ps']:.2g} ps | {bench['commit']} | {bench['verdict']} |")
    lines += ["", "## The chain's first three stages", "",
              "Stage delay by OpenSTA against ngspice for a rising and a falling input at the port. The first shaping "
              "stage is driven by the library's driver waveform at 16 ps between the slew thresholds; each stage "
              "drives three INVx2 pins.", "",
              "| variant | stage | rise: OpenSTA | ngspice | error | fall: OpenSTA | ngspice | error |",
              "|---|---|---|---|---|---|---|---|"]
    for variant, bench in results.items():
        for stage in bench["chain"]["stages"]:
            rise, fall = stage["rise"], stage["fall"]
            lines.append(f"| {variant} | to {stage['node']} | {rise['sta'] * 1e12:.3f} ps | "
                         f"{rise['ngspice'] * 1e12:.3f} ps | {signed(rise['error_pct'])} | {fall['sta'] * 1e12:.3f} ps | "
                         f"{fall['ngspice'] * 1e12:.3f} ps | {signed(fall['error_pct'])} |")
    lines += ["", "## The ring", "",
              "| variant | lap from a rising input | lap from a falling input | period, OpenSTA | period, ngspice | "
              "error | input slews, rise / fall |", "|---|---|---|---|---|---|---|"]
    for variant, bench in results.items():
        ring = bench["ring"]
        lines.append(f"| {variant} | {ring['laps']['rise'] * 1e12:.3f} ps | {ring['laps']['fall'] * 1e12:.3f} ps | "
                     f"{ring['sta'] * 1e12:.3f} ps | {ring['ngspice'] * 1e12:.3f} ps | {signed(ring['error'])} | "
                     f"{ring['slews'][0] * 1e12:.3f} / {ring['slews'][1] * 1e12:.3f} ps |")
    lines += ["", "## The mixed path", "",
              "Each stage drives the next stage's pin and copies of it, between 1 and 4 pins, as many as put its "
              "electrical effort nearest 3. The first of AOI22xp5 and XNOR2xp5 that the library holds is tied to a "
              "side state that is not its slowest, every other cell with several side states to its slowest. A cell "
              "that the library does not hold is named under left out and is not in the path.", ""]
    for variant, bench in results.items():
        lines += path_lines(variant, bench["path"])
    lines += ["## The path of fixed fanouts", "",
              "The first design of the mixed path runs through INVx2, NOR3xp33, NAND2xp5, AOI22xp5, XNOR2xp5 and "
              "INVx8. Its stages drive 1, 2, 3 and 4 pins in turn by their place in that order, so XNOR2xp5 drives one "
              "INVx8 pin and INVx8 two INVx2 pins. Side states and cells left out follow the mixed path.", ""]
    for variant, bench in results.items():
        lines += path_lines(variant, bench["path_fanouts"])
    for part, _, heading, text in LOADED_SECTIONS:
        lines += [f"## {heading}", "", text, ""]
        for variant, bench in results.items():
            lines += path_lines(variant, bench[part], ties=False)
    return lines


SKY130_DOCUMENT = "sky130.md"
KIT_BINS = (5, 10, 15, 20, 25, 30, 35, 40, 45, 50)


@contextlib.contextmanager
def reading(path):
    """a field missing or of the wrong kind fails with the file named"""
    try:
        yield
    except (KeyError, TypeError, IndexError, ValueError, AttributeError, arcs.ArcError) as error:
        raise ReportError(f"{path}: cannot read it ({type(error).__name__}: {error})") from None


def kit_signoff_command(flavour, corner):
    return f"signoff run signoff/{kits.for_flavour(flavour).name}.toml -D corners={corner}"


def sta_bounds(path=os.path.join("signoff", "obringdelay.toml")):
    """{spec row: bound in percent} of every row that reads a figure of the sta bench and gates, stretch rows left
    out"""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle)["spec"]
        bounds = {row["name"]: float(row["max"]) for row in rows
                  if row["figure"].startswith("sta.") and not row.get("stretch", False)}
    except FileNotFoundError:
        raise ReportError(f"{path}: not found")
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path}: cannot read the sta rows ({type(error).__name__}: {error})")
    if not bounds:
        raise ReportError(f"{path}: no spec row reads a figure of the sta bench")
    return bounds


def kit_limit(kit):
    path = os.path.join("signoff", f"{kit.name}.limits.toml")
    try:
        with open(path, "rb") as handle:
            return float(tomllib.load(handle)["limits"]["reference_extracted_pct"])
    except FileNotFoundError:
        raise ReportError(f"{path}: not found")
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path}: cannot read reference_extracted_pct ({error})")


def library_left_out(flavour, corner):
    """the include's no_liberty text, or None where the corner's library is written"""
    path = flow.variant_path(flavour, corner)
    include = library.read_include(path)
    with reading(path):
        reason = include.get("models", {}).get("no_liberty")
        written = any(entry.get("lib") for entry in include.get("corner", []))
    if reason is not None and written:
        raise ReportError(f"{path}: the include gives both a library and no_liberty")
    if reason is None and not written:
        raise ReportError(f"{path}: the include gives neither a library nor no_liberty; run characterise again")
    return reason


def kit_signoff(flavour, corner):
    """(verdict, kit median in %) of signoff's run at a corner whose library is written"""
    path = os.path.join(signoff_folder(flavour, corner), "report.json")
    key = f"kit_median_error_{corner}_extracted_pct"
    data = signoff_report(flavour, corner)
    with reading(path):
        verdict, median = str(data["verdict"]), data["figures"][key]
        if isinstance(median, bool) or not isinstance(median, (int, float)):
            raise ValueError(f"{key} is not a number")
    return verdict, float(median)


def kit_comparison(flavour, corner):
    """(table, |own - kit| in % of |kit|) of every entry that signoff's reference check compared"""
    path = os.path.join(signoff_folder(flavour, corner), "models", f"reference.{corner}.csv")
    entries = []
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            for row in reader:
                if None in row or None in row.values():
                    raise ValueError(f"the fields do not match the header's {len(reader.fieldnames)}")
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
                if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0:
                    raise ValueError(f"own {own:g} ps against kit {kit:g} ps")
                entries.append((row["table"], abs(own - kit) / abs(kit) * 100))
    except FileNotFoundError:
        raise ReportError(f"{path}: not found; run signoff for {flavour} at {corner} first")
    except (KeyError, ValueError, csv.Error) as error:
        raise ReportError(f"{path}: line {reader.line_num}: {type(error).__name__}: {error}")
    if not entries:
        raise ReportError(f"{path}: no entries")
    return entries


def kit_histogram(entries):
    tables = [table for table in liberty.TABLE_KINDS if any(name == table for name, _ in entries)]
    tables += sorted({name for name, _ in entries} - set(tables))
    columns = {table: [error for name, error in entries if name == table] for table in tables}
    columns["all"] = [error for _, error in entries]
    return histogram_table(columns, KIT_BINS, "error bin, magnitude (%)")


def edge_error_text(entry):
    return f"{entry['edge']} {arcs.fmt_error(entry)}"


def sky130_corner(flavour, corner):
    """the figures of one corner, each read under the name of its file"""
    path = flow.params_path(flavour, corner)
    data = params.read(path)
    with reading(path):
        found = {"command": data["run"]["command"], "commit": data["run"]["commit"],
                 "supply": float(data["conditions"]["supply"]),
                 "temperature": float(data["conditions"]["temperature"]),
                 "max_transition": float(data["conditions"]["max_transition"])}
        drive = {name: float(record["load"]) for name, record in data["drive"].items()}

    path = results_path("arcs", flavour, corner)
    results = arc_results(flavour, corner)
    rows, cells, errors = [], {}, {"delay": [], "slew": []}
    with reading(path):
        missing = [cell for cell in results if cell not in drive]
        if missing:
            raise ReportError(f"{flow.params_path(flavour, corner)}: no drive record of {', '.join(missing)}")
        for cell, result in results.items():
            cells[cell] = (result["model_worst"]["ratio"], result["table_worst"]["ratio"])
            for group in result["groups"]:
                worst = [arcs.worst_entry([entry for entry in group[f"{kind}_points"] if entry["quantity"] == quantity])
                         for kind in ("model", "table") for quantity in ("delay", "slew")]
                sizes = [f"{group['sizes'][table][0]} x {group['sizes'][table][1]}" for table in liberty.TABLE_KINDS]
                rows.append([cell, group["pin"], *map(edge_error_text, worst), *sizes, f"{drive[cell] * 1e15:.2f} fF"])
                for entry in group["table_points"]:
                    errors[entry["quantity"]].append(relative_pct(entry))
        model = max(cells.items(), key=lambda item: item[1][0])
        table = max(cells.items(), key=lambda item: item[1][1])

    path = results_path("arc_settings", flavour, corner)
    check = settings_check(flavour, corner)
    with reading(path):
        settings = (check["points"], check["worst"]["ratio"], f"{check['worst']['cell']} {check['worst']['edge']} "
                    f"{check['worst']['quantity']}, {arcs.fmt_error(check['worst'])}")

    reason = library_left_out(flavour, corner)
    return {**found, "rows": rows, "errors": errors, "model": model, "table": table,
            "settings": settings, "left_out": reason,
            "signoff": None if reason else kit_signoff(flavour, corner),
            "kit": None if reason else kit_comparison(flavour, corner)}


def sky130_section(flavour, corner, found):
    lines = [f"## {flavour} at {corner}", ""]
    source = f"Drive, arc runs, models and tables from `{found['command']}` at commit {found['commit']}"
    if found["left_out"]:
        lines += [f"{source}. The library is not written, so signoff has no table to compare with the kit's.", ""]
    else:
        lines += [f"{source}; the kit comparison from `{kit_signoff_command(flavour, corner)}` (verdict "
                  f"{found['signoff'][0]}).", ""]

    lines += ["The worst entry of the model and of the written table at the unseen centres, by ratio, is given in "
              "percent of ngspice, or in ps where 4.5% of the ngspice value is below 1.8 ps. Refinement halves an "
              "interval at its centre, so most centres are index points of the written tables, where the table's "
              "error is the model's. The table sizes are slew x load, and the load axis ends at the drive load, where "
              f"the slower edge's slew reaches default_max_transition ({found['max_transition'] * 1e12:g} ps).", "",
              "| cell | pin | model delay | model slew | table delay | table slew | "
              + " | ".join(liberty.TABLE_KINDS) + " | load axis end |", "|---" * 11 + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in found["rows"]]

    errors = found["errors"]
    lines += ["", f"{len(errors['delay'])} delay and {len(errors['slew'])} slew entries of the written tables at the "
              "unseen centres, table minus ngspice in percent of ngspice.", ""]
    lines += histogram_table(errors)
    if found["kit"] is not None:
        lines += ["", f"{len(found['kit'])} entries of signoff's reference check, |own - kit| in percent of |kit|.", ""]
        lines += kit_histogram(found["kit"])
    return lines + [""]


def sky130_document(variants):
    kit = kits.for_flavour(conditions.split_variant(variants[0])[0])
    limit = kit_limit(kit)
    corners = {variant: sky130_corner(*conditions.split_variant(variant)) for variant in variants}
    lines = ["# sky130 high-density inverters", "",
             f"The inverters of sky130_fd_sc_hd ({', '.join(kit.cells[:-1])} and "
             f"{kit.cells[-1]}) are run in ngspice on netlists "
             "that Magic extracts from the kit's layouts with resistance and capacitance, each with a straight input "
             "ramp and a lumped load. The slew axis runs in geometric steps from the least slew of the header's driver "
             f"waveform to default_max_transition. The load axis holds {arcs.DRIVE_AXIS_POINTS} loads in geometric "
             "steps from the lightest input pin of the cells to the cell's drive load, the load at which the slower "
             f"output edge reaches default_max_transition (within {arcs.DRIVE_SHARE:.0%}) from the least slew. A "
             "bicubic surface is fitted to the delay and the slew of each output edge and checked at the arithmetic "
             "centres of the index intervals, which no fit used. The tables are written from the surfaces and refined "
             f"until bilinear interpolation holds against them on a dense grid, with at most "
             f"{kit.table_points} points an axis.", "",
             "A ratio is the worst, over the points it covers, of each point's error over its allowance. The model is "
             "judged against ngspice at the unseen centres with a share of 4.5% or 1.8 ps, whichever is larger, and "
             "the table against the model on the dense grid with a share of 0.5% or 0.2 ps. The settings check runs "
             "the first input of every cell again at the four corners and the middle of its grid, at reltol "
             f"{arcs.TIGHTER['reltol']:g} and {arcs.TIGHTER['step_scale']:g} times the time step, and every delay and "
             "slew must stay within 0.1% or 0.05 ps of the flow's run. The kit median is the median error of every entry of the written library "
             f"against the kit's own tables, from signoff's reference check, and must not exceed {limit:g}%. This "
             "file is written by `obringdelay report` from the parameter files, the arc results of characterisation "
             "and signoff's reports, and each section names the runs that made it.", "",
             "## Corners", "",
             "The model and table ratios are the worst over the cells, with the cell that gives them.", "",
             "| variant | supply | temperature | library | kit median | kit entries | model ratio | table ratio | "
             "settings check |", "|---" * 9 + "|"]
    for variant, found in corners.items():
        if found["left_out"]:
            built, median, entries = found["left_out"], "none", "none"
        else:
            verdict, value = found["signoff"]
            built, median, entries = "written", f"{value:.2f}% ({verdict})", str(len(found["kit"]))
        (model_cell, (model_ratio, _)), (table_cell, (_, table_ratio)) = found["model"], found["table"]
        points, ratio, where = found["settings"]
        lines.append(f"| {variant} | {found['supply']:g} V | {found['temperature']:g} °C | {built} | {median} | "
                     f"{entries} | {model_ratio:.3f} ({model_cell}) | {table_ratio:.3f} ({table_cell}) | "
                     f"{ratio:.3f} over {points} points ({where}) |")
    lines.append("")
    for variant, found in corners.items():
        lines += sky130_section(*conditions.split_variant(variant), found)
    return lines


def write(variants, folder):
    stage_variants, sky130_variants = [], []
    for variant in variants:
        flavour, _ = conditions.split_variant(variant)
        (stage_variants if kits.for_flavour(flavour).stage_models else sky130_variants).append(variant)
    if stage_variants:
        write_stage_reports(stage_variants, folder)
    if sky130_variants:
        flow.write_file(os.path.join(folder, SKY130_DOCUMENT), sky130_document(sky130_variants))
    return 0


def write_stage_reports(variants, folder):
    sections = {"chain": chain_section, "ring": ring_section}
    for bench, (kind, title, design) in DOCUMENTS.items():
        lines = [f"# {title}", "",
                 f"{design} This file is written by `obringdelay report` from the parameter files and the {bench} "
                 "bench results of signoff, and each section names the runs that made it.", "",
                 "## Summary", "", f"Worst ratios over the {bench} points that no fit used (at most 1 passes) and "
                 "worst relative jitter error, for both triangle fits.", ""]
        lines += summary(variants, bench, kind)
        if bench == "chain":
            lines += study_lines(variants)
        lines += ["## Histograms per flavour", ""] + flavour_histograms(variants, bench, kind)
        for variant in variants:
            lines += sections[bench](*conditions.split_variant(variant))
        flow.write_file(os.path.join(folder, f"{bench}.md"), lines)
    flow.write_file(os.path.join(folder, "effort.md"), effort_document(variants))
    flow.write_file(os.path.join(folder, "arcs.md"), arcs_document(variants))
    flow.write_file(os.path.join(folder, "sta.md"), sta_document(variants))
