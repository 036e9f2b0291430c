import json
import os
import re

from . import chain, conditions, flow, params


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: this bench runs inside signoff")
    return value


def bench_flavour(netlist_path):
    with open(netlist_path) as handle:
        text = handle.read()
    found = set(re.findall(rf"^\.subckt\s+{chain.CELL}_ASAP7_75t_(R|L|SL)\s", text, re.MULTILINE | re.IGNORECASE))
    if len(found) != 1:
        raise BenchError(f"{netlist_path}: expected one {chain.CELL} subcircuit, found {sorted(found) or 'none'}")
    return found.pop()


def chain_bench(jobs=None):
    header_file = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_PROCESS")
    supply = float(environment("SIGNOFF_VDD"))

    flavour = bench_flavour(netlist)
    data = params.read(flow.params_path(flavour, corner))
    nominal = data["conditions"]["supply"]
    found = conditions.read_conditions(flavour, corner)
    if abs(nominal - supply) > 1e-9 or abs(found.supply - supply) > 1e-9:
        raise BenchError(f"signoff's supply {supply} V differs from the parameter file's {nominal} V "
                         f"or the Liberty header's {found.supply} V")
    devices = flow.devices_from_params(data)

    header = f".include {header_file}"
    cell_name = f"{chain.CELL}_ASAP7_75t_{flavour}"
    run_root = os.path.join(folder, "runs")
    targets = flow.unseen_targets(nominal)
    runs = chain.run_chain("unseen", header, netlist, [header_file, netlist], cell_name, devices, found, targets,
                           run_root, None, jobs)
    delay_points, jitter_points, figures = flow.compare(data, devices, runs, nominal)

    upper, load = flow.REPEAT_PAIR
    pair = [(round(nominal * upper, 6), load), (round(nominal * (upper - flow.JITTER_STEP), 6), load)]
    fine = chain.run_chain("repeat", header, netlist, [header_file, netlist], cell_name, devices, found, pair,
                           run_root, None, jobs, accuracy=chain.FINE)
    by_point = {(run.supply, run.load): run.delay for run in runs}
    reference = by_point[pair[1]] - by_point[pair[0]]
    repeated = fine[1].delay - fine[0].delay
    figures["jitter_repeat_shift_ps"] = abs(repeated - reference) * 1e12

    with open(os.path.join(folder, "chain_points.json"), "w") as handle:
        json.dump({"flavour": flavour, "corner": corner, "nominal": nominal, "delay": delay_points,
                   "jitter": jitter_points, "repeat": {"supply": pair[0][0], "lower": pair[1][0], "load": load,
                                                       "reference": reference, "fine": repeated},
                   "figures": figures}, handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
