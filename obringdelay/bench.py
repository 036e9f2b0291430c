import json
import os
import re

from . import chain, context, flow, params, ring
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


BENCHES = {"chain": chain_bench, "ring": ring_bench}
