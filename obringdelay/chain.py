from dataclasses import dataclass

from . import conditions, simulate
from .errors import ObringdelayError

START = 10e-12
RAMP = 20e-12
STAGE_GUESS_LOAD = 5e-15
WINDOW_STAGES = 16
DOUBLINGS = 3
STAGE_AGREEMENT = 0.01
NODES = ["ns1"] + [f"n{index}" for index in range(12)]
MEASURES = ["delay_rise", "delay_fall", "stage_first", "stage_inner", "pull_down_vta", "pull_up_vta",
            "pull_down_level", "pull_up_level", "load_charge", "settle", "first_pull_down"]

NOMINAL = {"reltol": 1e-4, "max_step": 0.5e-12}
FINE = {"reltol": 1e-5, "max_step": 0.2e-12}
# shares of an edge's travel at which the driver waveform is measured; the slew thresholds must be among them
WAVEFORM_LEVELS = (0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98)


class ChainError(ObringdelayError):
    pass


@dataclass
class ChainRun:
    supply: float
    load: float
    delay: float
    delay_rise: float
    delay_fall: float
    stage_first: float
    stage_inner: float
    pull_down_vta: float
    pull_up_vta: float
    pull_down_level: float
    pull_up_level: float
    load_capacitance: float
    first_pull_down: float
    # {"fall": [...], "rise": [...]}: times at which n5 reached each waveform level, where they were measured
    crossings: dict | None = None

    @property
    def sum_vta(self):
        return self.pull_down_vta + self.pull_up_vta

    @property
    def sum_level(self):
        return self.pull_down_level + self.pull_up_level


def stage_estimate(devices, supply, load):
    effective = min((devices.at(device, "i_high", supply) + devices.at(device, "i_low", supply)) / 2
                    * devices.width(device) for device in ("nmos", "pmos"))
    return (STAGE_GUESS_LOAD + load) * supply / (2 * effective)


def levels(conditions):
    rise, fall = conditions.output_threshold_rise, conditions.output_threshold_fall
    if (conditions.input_threshold_rise, conditions.input_threshold_fall) != (rise, fall):
        raise ChainError(f"{conditions.path}: a chain node is both an input and an output, so its input and output "
                         "thresholds must be equal")
    return rise, fall


def build_point(devices, thresholds, supply, load, span):
    second = START + RAMP + span
    return {
        "supply": round(supply, 6),
        "load": load,
        "rise_level": round(thresholds[0] * supply, 6),
        "fall_level": round(thresholds[1] * supply, 6),
        "vtan": round(devices.at("nmos", "vta", supply), 6),
        "pmos_on": round(supply - devices.at("pmos", "vta", supply), 6),
        "second": second,
        "stop": second + RAMP + span,
    }


def check_stages(run, label):
    spread = abs(run.stage_first - run.stage_inner) / run.stage_inner
    if spread > STAGE_AGREEMENT:
        raise ChainError(f"{label}: first stage {run.stage_first * 1e12:.3f} ps and inner stage "
                         f"{run.stage_inner * 1e12:.3f} ps differ by {spread:.2%}, more than {STAGE_AGREEMENT:.0%}")


def run_chain(context, devices, targets, name="chain", accuracy=NOMINAL, waveform_levels=()):
    """targets: list of (supply, load); returns one ChainRun per target, with the crossings of n5 at each of
    waveform_levels (shares of its travel) where any are given"""
    thresholds = levels(context.conditions)
    wave_measures = [f"wave_{edge}_{index}" for index in range(len(waveform_levels)) for edge in ("fall", "rise")]
    spans = {target: WINDOW_STAGES * stage_estimate(devices, *target) for target in targets}
    runs = {}
    for doubling in range(DOUBLINGS + 1):
        pending = [target for target in targets if target not in runs]
        if not pending:
            break
        points = [build_point(devices, thresholds, supply, load, spans[(supply, load)]) for supply, load in pending]

        def render(group):
            return simulate.render(
                "chain.sp", cell=context.cell, header=context.header, netlist=context.netlist, nodes=NODES,
                start=START, ramp=RAMP, points=group, reltol=accuracy["reltol"], max_step=accuracy["max_step"],
                waveform=waveform_levels)

        [found] = simulate.run_points(context, [(f"{name}_{context.flavour}_{context.corner}_{doubling}", render,
                                                 points)], MEASURES + wave_measures)
        for target, point, (values, _) in zip(pending, points, found):
            delay = (values["delay_rise"] + values["delay_fall"]) / 2
            if values["settle"] + 2 * delay / 10 > point["second"]:
                spans[target] *= 2
                continue
            run = ChainRun(
                supply=target[0], load=target[1], delay=delay,
                delay_rise=values["delay_rise"], delay_fall=values["delay_fall"],
                stage_first=values["stage_first"], stage_inner=values["stage_inner"],
                pull_down_vta=values["pull_down_vta"], pull_up_vta=values["pull_up_vta"],
                pull_down_level=values["pull_down_level"], pull_up_level=values["pull_up_level"],
                load_capacitance=values["load_charge"] / target[0], first_pull_down=values["first_pull_down"],
                crossings={edge: [values[f"wave_{edge}_{index}"] for index in range(len(waveform_levels))]
                           for edge in ("fall", "rise")} if waveform_levels else None)
            check_stages(run, f"{name} {context.label} at {target[0]:.4f} V and {target[1] * 1e15:g} fF")
            runs[target] = run
    missing = [target for target in targets if target not in runs]
    if missing:
        raise ChainError(f"{name} {context.label}: the chain had not settled after {DOUBLINGS} doublings of the "
                         f"window at {missing}")
    return [runs[target] for target in targets]


def driver_waveform(context, devices, levels=WAVEFORM_LEVELS):
    """the library's driver waveform: the edge of the chain's inner node n5, which drives the next stage and two side
    loads, at the header's nominal supply with no added load; its falling and its rising edge, each shifted to start
    at 0 and scaled to 1 between its slew thresholds, averaged into one shape (conditions.Waveform)"""
    found = context.conditions
    [run] = run_chain(context, devices, [(round(found.supply, 6), 0.0)], name="waveform", accuracy=FINE,
                      waveform_levels=levels)
    edges = [conditions.waveform_from_crossings(found, levels, run.crossings[edge]) for edge in ("fall", "rise")]
    return conditions.mean_waveform(*edges)
