from dataclasses import dataclass

from . import arcs, cells, chain, simulate, stage
from .errors import ObringdelayError

FANOUTS = (1, 2, 3, 4, 6)
UNSEEN_FANOUTS = (1.5, 2.5, 5)
CHOICE_FANOUT = 4
COPIES = 2
START = 10e-12
RAMP = 20e-12
CAPACITANCE_SPAN = 100e-12
# window of one edge in estimated stage delays, with the estimate tau (3 h + 6) generous for every kit cell
WINDOW_DELAYS = 8
GUESS_EFFORT = 3
GUESS_PARASITIC = 6
DOUBLINGS = 3
# the operating point of the copies fails at reltol 1e-4 (NOR3xp33 C at R ff), so the effort runs keep ngspice's default
ACCURACY = {**chain.NOMINAL, "reltol": 1e-3}
INVERTER = "INVx2"
LONG_CHANNEL = {"INVx2": 1, "INVx8": 1, "NAND2xp5": 4 / 3, "NOR3xp33": 7 / 3, "AOI22xp5": 2}
EFFORT_MEASURES = ["in_first", "in_second", "out_first", "out_second", "end_first", "end_second"]
CAPACITANCE_MEASURES = ["rise_capacitance", "fall_capacitance", "out_first", "out_second"]
THRESHOLD_MEASURES = ["rise_capacitance", "fall_capacitance", "in_first", "in_second", "out_first", "out_second"]


class EffortError(ObringdelayError):
    pass


@dataclass(frozen=True)
class EffortRun:
    cell: str
    pin: str
    side: str
    fanout: float
    delay_rise: float
    delay_fall: float
    window: float

    @property
    def delay(self):
        return (self.delay_rise + self.delay_fall) / 2


def capacitance_session(context, cell, state, supply, span, accuracy, name):
    # one instance a session: the operating point of a dozen AOI22xp5 instances fails at reltol 1e-4
    second = START + RAMP + span
    deck = simulate.render(
        "pin_capacitance.sp", cell=cell.full_name(context.flavour), header=context.header, netlist=context.netlist,
        supply=supply, start=START, ramp=RAMP, second=second, stop=second + RAMP + span,
        level=round(chain.levels(context.conditions)[0] * supply, 6), reltol=accuracy["reltol"],
        max_step=accuracy["max_step"],
        states=[{"pin": state.pin, "label": state.label, "connections": cells.connections(cell, state, "p0", "y0")}])
    label = state.label.replace("=", "").replace(" ", "_")
    return context.session(f"{name}_{cell.name}_{state.pin}_{label}_{context.flavour}_{context.corner}", deck,
                           {0: CAPACITANCE_MEASURES})


def measure_capacitance(context, kit_cells, supply, name="capacitance", accuracy=chain.NOMINAL):
    """{cell name: {pin: {"rise", "fall", "capacitance", "states"}}}, charge over swing in every side state"""
    pending = [(cell, state) for cell in kit_cells for states in cell.side_states().values() for state in states]
    measured = {}
    span = CAPACITANCE_SPAN
    for doubling in range(DOUBLINGS + 1):
        if not pending:
            break
        sessions = [capacitance_session(context, cell, state, supply, span, accuracy, f"{name}{doubling}")
                    for cell, state in pending]
        context.sessions(sessions)
        second = START + RAMP + span
        short = []
        for session, (cell, state) in zip(sessions, pending):
            value = session.results[0]
            if not 0 < value["out_first"] < second - span / 2 or not 0 < value["out_second"] < second + span / 2:
                short.append((cell, state))
                continue
            measured[(cell.name, state.pin, state.label)] = (value["rise_capacitance"], value["fall_capacitance"])
        pending = short
        span *= 2
    if pending:
        raise EffortError(f"{context.label}: the output had not switched twice after {DOUBLINGS} doublings of the "
                          f"pin capacitance window for " + ", ".join(f"{cell.name} {state.pin} with {state.label}"
                                                                     for cell, state in pending))
    return {cell.name: pin_capacitance(cell, {key[1:]: value for key, value in measured.items()
                                              if key[0] == cell.name}) for cell in kit_cells}


def threshold_session(context, cell, state, slew, load, accuracy):
    """(session, start of the falling edge) of one pin in one side state behind a rising and then a falling edge of
    the driver waveform at slew, its output on a capacitor of load"""
    found = context.conditions
    supply = found.supply
    rise_ramp, fall_ramp = arcs.ramp(found, slew, "rise"), arcs.ramp(found, slew, "fall")
    second = START + rise_ramp + CAPACITANCE_SPAN
    deck = simulate.render(
        "pin_threshold.sp", cell=cell.full_name(context.flavour), pin=state.pin, side=state.label,
        slew_label=f"{slew * 1e12:g} ps", load=load, load_label=f"{load * 1e15:.4g} fF", header=context.header,
        netlist=context.netlist, supply=supply, start=START, rise_ramp=rise_ramp, fall_ramp=fall_ramp, second=second,
        stop=second + fall_ramp + CAPACITANCE_SPAN, source=arcs.source_points(found),
        rise_level=round(found.input_threshold_rise * supply, 6),
        fall_level=round(found.input_threshold_fall * supply, 6),
        output_level=round(chain.levels(found)[0] * supply, 6), reltol=accuracy["reltol"],
        max_step=min(accuracy["max_step"], min(rise_ramp, fall_ramp) / arcs.RAMP_STEPS),
        connections=cells.connections(cell, state, "p", "y"))
    label = state.label.replace("=", "").replace(" ", "_")
    return context.session(f"threshold_{cell.name}_{state.pin}_{label}_{context.flavour}_{context.corner}", deck,
                           {0: THRESHOLD_MEASURES}), second


def measure_threshold_capacitance(context, kit_cells, slew, load, accuracy=chain.NOMINAL):
    """{cell name: {pin: {"rise", "fall", "capacitance", "states"}}}: in every side state, the charge that a pin
    draws from its starting rail until it crosses the input threshold, over that part of the swing, behind the
    conditions' driver waveform at slew with its output on a capacitor of load. A pin whose output switches before
    its input crosses draws its Miller charge within a driver's delay, the more so the slower the edge and the
    lighter its own load, so behind the slowest edge and on the lightest load this is the most that the pin holds a
    driver back"""
    pending = [(cell, state) for cell in kit_cells for states in cell.side_states().values() for state in states]
    sessions = [threshold_session(context, cell, state, slew, load, accuracy) for cell, state in pending]
    context.sessions([session for session, _ in sessions])
    measured = {}
    for (session, second), (cell, state) in zip(sessions, pending):
        value = session.results[0]
        if not (0 < value["in_first"] < second < value["in_second"] and 0 < value["out_first"] < second
                < value["out_second"]):
            raise EffortError(f"{context.label}: {cell.name} {state.pin} with {state.label} behind the "
                              f"{slew * 1e12:g} ps edge: the input or the output did not cross its threshold in its "
                              f"window (input at {value['in_first']:.4g} and {value['in_second']:.4g} s, output at "
                              f"{value['out_first']:.4g} and {value['out_second']:.4g} s, falling edge from "
                              f"{second:.4g} s)")
        measured[(cell.name, state.pin, state.label)] = (value["rise_capacitance"], value["fall_capacitance"])
    return {cell.name: pin_capacitance(cell, {key[1:]: value for key, value in measured.items()
                                              if key[0] == cell.name}) for cell in kit_cells}


def pin_capacitance(cell, measured):
    """measured: {(pin, side label): (rise, fall)}"""
    pins = {}
    for (pin, label), (rise, fall) in measured.items():
        if rise <= 0 or fall <= 0:
            raise EffortError(f"{cell.name} pin {pin} with {label}: charge over swing is not positive "
                              f"({rise:.4g} F rising, {fall:.4g} F falling)")
        pins.setdefault(pin, {})[label] = (rise, fall)
    return {pin: largest_capacitance(pins[pin]) for pin in cell.inputs}


def state_capacitance(pins, pin, label):
    """mean of the rise and fall capacitance of one pin in one side state"""
    rise, fall = pins[pin]["states"][label]
    return (rise + fall) / 2


def largest_capacitance(states):
    """a pin's capacitance is taken in the side state that draws the most charge, averaged over rise and fall"""
    rise = max(value[0] for value in states.values())
    fall = max(value[1] for value in states.values())
    return {"rise": rise, "fall": fall, "capacitance": max((value[0] + value[1]) / 2 for value in states.values()),
            "states": {label: list(value) for label, value in states.items()}}


def stage_list(cell, state, copies):
    """copies driving copies, then the cell under test, then one copy as its load"""
    stages = []
    for index in range(copies + 2):
        name = f"copy{index + 1}" if index < copies else ("dut" if index == copies else "load")
        stages.append({"name": name, "output": f"e{index + 1}",
                       "connections": cells.connections(cell, state, f"e{index}", f"e{index + 1}"),
                       "load": "cl" if name == "load" else "cx"})
    return stages


def first_output_rises(state, copies):
    input_rises = state.sense == "positive_unate" or copies % 2 == 0
    return input_rises == (state.sense == "positive_unate")


def effort_point(level, fanout, capacitance, span):
    second = START + RAMP + span
    return {"fanout": fanout, "side_load": (fanout - 1) * capacitance, "end_load": fanout * capacitance,
            "level": level, "second": second, "stop": second + RAMP + span}


def render_effort(context, cell, state, capacitance, points, copies=COPIES, supply=None, accuracy=ACCURACY):
    supply = context.conditions.supply if supply is None else supply
    return simulate.render(
        "effort.sp", cell=cell.full_name(context.flavour), pin=state.pin, side=state.label, copies=copies,
        header=context.header, netlist=context.netlist, supply=supply, start=START, ramp=RAMP,
        stages=stage_list(cell, state, copies), points=points, input_node=f"e{copies}",
        output_node=f"e{copies + 1}", end_node=f"e{copies + 2}", reltol=accuracy["reltol"],
        max_step=accuracy["max_step"])


def window(tau_guess, fanout):
    return WINDOW_DELAYS * tau_guess * (GUESS_EFFORT * fanout + GUESS_PARASITIC)


def run_effort(context, jobs, tau_guess, name="effort", copies=COPIES, accuracy=ACCURACY):
    """jobs: list of (cell, side state, input capacitance, fanouts); returns {(cell, pin, side, h): EffortRun}"""
    supply = context.conditions.supply
    level = round(chain.levels(context.conditions)[0] * supply, 6)
    spans = {(cell.name, state.pin, state.label, fanout): window(tau_guess, fanout)
             for cell, state, _, fanouts in jobs for fanout in fanouts}
    runs = {}
    for doubling in range(DOUBLINGS + 1):
        batches, members = [], []
        for cell, state, capacitance, fanouts in jobs:
            keys = [(cell.name, state.pin, state.label, fanout) for fanout in fanouts]
            keys = [key for key in keys if key not in runs]
            if not keys:
                continue
            points = [effort_point(level, key[3], capacitance, spans[key]) for key in keys]
            label = state.label.replace("=", "").replace(" ", "_")
            batches.append((f"{name}_{cell.name}_{state.pin}_{label}_{context.flavour}_{context.corner}_{doubling}",
                            lambda group, cell=cell, state=state, capacitance=capacitance: render_effort(
                                context, cell, state, capacitance, group, copies, supply, accuracy), points))
            members.append((state, keys, points))
        if not batches:
            break
        results = simulate.run_points(context, batches, EFFORT_MEASURES)

        for (state, keys, points), found in zip(members, results):
            for key, point, (values, _) in zip(keys, points, found):
                half = (point["second"] - START) / 2
                if (any(values[measure] <= 0 for measure in EFFORT_MEASURES)
                        or values["end_first"] > START + half or values["end_second"] > point["second"] + half):
                    spans[key] *= 2
                    continue
                first = values["out_first"] - values["in_first"]
                second = values["out_second"] - values["in_second"]
                rise, fall = (first, second) if first_output_rises(state, copies) else (second, first)
                runs[key] = EffortRun(key[0], key[1], key[2], key[3], rise, fall, point["stop"])
    missing = [key for key in spans if key not in runs]
    if missing:
        raise EffortError(f"{name} {context.label}: the load copy had not switched twice after {DOUBLINGS} doublings "
                          f"of the window at {missing}")
    return runs


def slowest(delays):
    """delays: {side label: delay}; the first of equal delays is kept"""
    if not delays:
        raise EffortError("no side state to choose from")
    return max(delays, key=lambda label: delays[label])


def fit_line(fanouts, delays):
    """least-squares slope and intercept of delay against h"""
    if len(fanouts) != len(delays) or len(set(fanouts)) < 2:
        raise EffortError(f"a line needs two or more distinct fanouts, not {list(fanouts)}")
    count = len(fanouts)
    mean_h = sum(fanouts) / count
    mean_d = sum(delays) / count
    spread = sum((h - mean_h) ** 2 for h in fanouts)
    slope = sum((h - mean_h) * (d - mean_d) for h, d in zip(fanouts, delays)) / spread
    return slope, mean_d - slope * mean_h


def effort_parameters(tau, slope, intercept):
    if tau <= 0:
        raise EffortError(f"tau {tau:.4g} s is not positive")
    return slope / tau, intercept / tau


def predicted_delay(tau, g, p, fanout):
    return tau * (g * fanout + p)


def unseen_errors(tau, g, p, measured):
    """measured: {h: delay}; per point error and ratio to the chain's allowance, worst first"""
    points = []
    for fanout, delay in sorted(measured.items()):
        model = predicted_delay(tau, g, p, fanout)
        points.append({"fanout": fanout, "measured": delay, "predicted": model,
                       "error_pct": (model - delay) / delay * 100,
                       "ratio": stage.error_ratio([model], [delay])})
    return sorted(points, key=lambda point: -point["ratio"])


def fit_inputs(kit_cells, chosen, runs, capacitance):
    """tau from INVx2, then g and p of every input; returns (tau, inputs, left out)"""
    def line(cell, pin):
        side = chosen[(cell, pin)].label
        return fit_line(FANOUTS, [runs[(cell, pin, side, fanout)].delay for fanout in FANOUTS])

    if (INVERTER, "A") not in chosen:
        raise EffortError(f"tau comes from {INVERTER}, which is not among the cells")
    tau, _ = line(INVERTER, "A")
    inputs, left_out = [], []
    for cell in kit_cells:
        for pin in cell.inputs:
            state = chosen[(cell.name, pin)]
            slope, intercept = line(cell.name, pin)
            g, p = effort_parameters(tau, slope, intercept)
            errors = unseen_errors(tau, g, p, {fanout: runs[(cell.name, pin, state.label, fanout)].delay
                                               for fanout in UNSEEN_FANOUTS})
            entry = {"cell": cell.name, "pin": pin, "side": state.label, "sense": state.sense, "g": g, "p": p,
                     "capacitance": state_capacitance(capacitance[cell.name], pin, state.label),
                     "delays": [runs[(cell.name, pin, state.label, fanout)].delay for fanout in FANOUTS],
                     "worst_unseen": errors[0]}
            (left_out if errors[0]["ratio"] > 1 else inputs).append(entry)
    return tau, inputs, left_out


def characterise_effort(context, kit_cells, tau_guess):
    """pin capacitance of every pin, the slowest side state at h = 4, and tau, g and p by fit"""
    capacitance = measure_capacitance(context, kit_cells, context.conditions.supply)
    states = [(cell, state) for cell in kit_cells for pin_states in cell.side_states().values() for state in pin_states]
    # h counts the input capacitance of the pin in the side state that the stages hold
    choice = run_effort(context, [(cell, state, state_capacitance(capacitance[cell.name], state.pin, state.label),
                                   (CHOICE_FANOUT,)) for cell, state in states], tau_guess, "choice")

    chosen, choices = {}, {}
    for cell in kit_cells:
        for pin, pin_states in cell.side_states().items():
            delays = {state.label: choice[(cell.name, pin, state.label, CHOICE_FANOUT)].delay for state in pin_states}
            label = slowest(delays)
            chosen[(cell.name, pin)] = next(state for state in pin_states if state.label == label)
            choices[(cell.name, pin)] = delays

    fanouts = tuple(fanout for fanout in FANOUTS + UNSEEN_FANOUTS if fanout != CHOICE_FANOUT)
    runs = run_effort(context, [(cell, chosen[(cell.name, pin)],
                                 state_capacitance(capacitance[cell.name], pin, chosen[(cell.name, pin)].label), fanouts)
                                for cell in kit_cells for pin in cell.inputs], tau_guess)
    runs.update(choice)
    tau, inputs, left_out = fit_inputs(kit_cells, chosen, runs, capacitance)
    for entry in inputs + left_out:
        entry["choice"] = choices[(entry["cell"], entry["pin"])]
    return {"tau": tau, "fanouts": list(FANOUTS), "unseen_fanouts": list(UNSEEN_FANOUTS), "copies": COPIES,
            "inputs": inputs, "left_out": left_out}, capacitance
