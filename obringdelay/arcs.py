import functools
import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RectBivariateSpline

from . import cells, conditions, kits, liberty, simulate, stage
from .errors import ObringdelayError

START = 10e-12
DOUBLINGS = 3
# the model's share of the 5% or 2 ps bound at unseen centres, and the table's share against the model
MODEL_SHARE = (0.045, 1.8e-12)
TABLE_SHARE = (0.005, 0.2e-12)
# a rerun at tighter settings may move a delay or slew by 0.1% or 0.05 ps at most
SETTINGS_SHARE = (0.001, 0.05e-12)
MOST_POINTS = kits.ASAP7.table_points
BAND_LOADS = 4
PLAN_POINTS = 13
DENSE_STEPS = 16
# first window of an edge in guessed stage delays tau (1.5 h + 4), h against a cell of INVx2 input per x2 drive
WINDOW_DELAYS = 2
GUESS_EFFORT = 1.5
GUESS_PARASITIC = 4
WINDOW_STEPS = 400
RAMP_STEPS = 8
LONGEST_STEP = 4e-12
SHORTEST_STEP = 0.5e-12
# a 6.25 ps ramp into the lightest load gives a 3 ps output edge, whose slew 0.5 ps steps put 2% off
FAST_RAMP_STEPS = 24
# a fixed sample is run again at the tighter settings to bound what the flow's settings cost; against them an INVx8
# slew at L ss moved 0.13% at ngspice's default reltol of 1e-3, and at reltol 1e-5 the operating point of XNOR2xp5 A
# with B low at R ff fails, so the tighter run halves the step alone
SETTINGS = {"reltol": 1e-4, "step_scale": 1.0}
TIGHTER = {"reltol": 1e-4, "step_scale": 0.5}
# drive runs: the first window in max transitions, the spread of the first two loads per unit of drive, the
# passes and how near the slower edge's slew must come to the header's default_max_transition
DRIVE_WINDOW = 2
DRIVE_SPREAD = 16
DRIVE_PASSES = 6
DRIVE_SHARE = 0.01
DRIVE_AXIS_POINTS = 7
EDGES = ("rise", "fall")
SLOWEST = "slowest"
MEASURES = ["in_first", "out_first", "lower_first", "upper_first",
            "in_second", "out_second", "lower_second", "upper_second"]
# time of an output's second crossing of a threshold inside the edge's window, zero when it crossed once
AGAIN = [f"{name}_{order}_again" for order in ("first", "second") for name in ("out", "lower", "upper")]
STEPS = ["steps_all", "steps_first"]


class ArcError(ObringdelayError):
    pass


@dataclass(frozen=True)
class Edge:
    delay: float
    slew: float
    glitch: bool = False


@dataclass(frozen=True)
class ArcPoint:
    slew: float
    load: float
    rise: Edge
    fall: Edge
    window: float

    def edge(self, name):
        return self.rise if name == "rise" else self.fall


def load_scale(drive):
    """x2 doubles the header's load axis and x8 multiplies it by 8, while xp5 and xp33 halve it"""
    if drive <= 0:
        raise ArcError(f"drive {drive:g} is not positive")
    return drive if drive >= 1 else 0.5


def axes(found, drive, lightest=None):
    """input slews (s) and loads (F) of the training grid; lightest, the smallest input pin capacitance of the
    library, becomes the first load where it lies below the scaled index, so a cell that drives one light pin is
    inside its table, and an index that already starts below it is kept as it is, because it must stay increasing"""
    template = conditions.delay_template(found)
    if template.index_2 is None or len(template.index_1) < 4 or len(template.index_2) < 4:
        raise ArcError(f"{found.path}: {template.name} needs four or more points on each axis")
    scale = load_scale(drive)
    loads = tuple(value * found.capacitance_unit * scale for value in template.index_2)
    if lightest is not None:
        if not lightest > 0:
            raise ArcError(f"smallest input pin capacitance {lightest!r} is not a positive capacitance")
        if lightest < loads[0]:
            # the inserted interval is wide (0.45 to 5.76 fF for INVx8), and with no training load inside it the
            # tables there came from the fitted model alone, up to 11% off ngspice, so it gains its geometric middle
            loads = (lightest, math.sqrt(lightest * loads[0]), *loads)
    return tuple(value * found.time_unit for value in template.index_1), loads


def light_band(found, drive, loads):
    """loads inside an inserted light-load interval, in geometric steps clear of its training loads and its
    unseen centres, or none where the axis starts at the kit's own first load"""
    first = axes(found, drive)[1][0]
    if not loads[0] < first:
        return ()
    return tuple(loads[0] * (first / loads[0]) ** ((2 * step + 1) / (2 * BAND_LOADS)) for step in range(BAND_LOADS))


def band_points(slews, band):
    """the band's loads at every index slew and every slew centre"""
    return training_points(tuple(sorted(slews + centres(slews))), band)


def centres(values):
    return tuple((low + high) / 2 for low, high in zip(values[:-1], values[1:]))


def training_points(slews, loads):
    return [(slew, load) for slew in slews for load in loads]


def unseen_points(slews, loads):
    return training_points(centres(slews), centres(loads))


def ramp(found, slew, direction):
    """full 0 to 100% time of the input edge whose time between the slew thresholds is slew x derate: a straight
    ramp, or the conditions' driver waveform"""
    if found.waveform is not None:
        conditions.travel_thresholds(found)
        return slew * found.slew_derate * found.waveform.end
    lower, upper = ((found.slew_lower_rise, found.slew_upper_rise) if direction == "rise"
                    else (found.slew_lower_fall, found.slew_upper_fall))
    return slew * found.slew_derate / (upper - lower)


def input_offset(found, slew, direction):
    """time from the start of the input edge to its crossing of the input threshold"""
    share = found.input_threshold_rise if direction == "rise" else 1 - found.input_threshold_fall
    if found.waveform is not None:
        return slew * found.slew_derate * found.waveform.time_at(share)
    return share * ramp(found, slew, direction)


def source_points(found, start="tstart", rise="trise", second="tsecond", fall="tfall", supply="vsup"):
    """the points of an input source's pwl after its first (0 0), as ngspice expressions of the deck's parameters:
    the rising edge from start over the full time rise, high until second, and the falling edge over fall, each a
    straight ramp or the conditions' driver waveform, the falling one mirrored"""
    shape = [(0.0, 0.0), (1.0, 1.0)] if found.waveform is None else [
        (time / found.waveform.end, level) for level, time in zip(found.waveform.levels, found.waveform.times)]

    def at(origin, length, share):
        return f"{{{origin}}}" if share == 0.0 else f"{{{origin}+{length}}}" if share == 1.0 else \
            f"{{{origin}+{length}*{share:.9g}}}"

    def volts(level):
        return "0" if level == 0.0 else f"{{{supply}}}" if level == 1.0 else f"{{{supply}*{level:.9g}}}"

    points = [f"{at(start, rise, share)} {volts(level)}" for share, level in shape]
    points += [f"{at(second, fall, share)} {volts(1.0 - level)}" for share, level in shape]
    return " ".join(points)


def input_direction(output, sense):
    if sense == "positive_unate":
        return output
    if sense == "negative_unate":
        return "fall" if output == "rise" else "rise"
    raise ArcError(f"sense {sense}: an arc run needs a unate side state")


def edge_levels(found, direction, supply):
    if direction == "rise":
        return {"direction": "rise", "output": round(found.output_threshold_rise * supply, 6),
                "lower": round(found.slew_lower_rise * supply, 6), "upper": round(found.slew_upper_rise * supply, 6)}
    return {"direction": "fall", "output": round(found.output_threshold_fall * supply, 6),
            "lower": round(found.slew_lower_fall * supply, 6), "upper": round(found.slew_upper_fall * supply, 6)}


def levels(found, sense, supply):
    """the input rises first, so the output's first edge follows the sense"""
    first = "rise" if sense == "positive_unate" else "fall"
    second = "fall" if first == "rise" else "rise"
    return {"input_rise": round(found.input_threshold_rise * supply, 6),
            "input_fall": round(found.input_threshold_fall * supply, 6),
            "first": edge_levels(found, first, supply), "second": edge_levels(found, second, supply),
            "first_edge": first}


def guess_delay(tau, unit_capacitance, load):
    return tau * (GUESS_EFFORT * load / unit_capacitance + GUESS_PARASITIC)


def effort_guess(tau, unit_capacitance):
    """a cell's guessed delay against its load, from tau and the input capacitance of a cell of its drive"""
    return functools.partial(guess_delay, tau, unit_capacitance)


def arc_point(found, slew, load, span, settings=SETTINGS, steps=(SHORTEST_STEP, LONGEST_STEP)):
    rise, fall = ramp(found, slew, "rise"), ramp(found, slew, "fall")
    second = START + rise + span
    # a slow edge needs no finer step than 1/400 of its window, but a step of 4 ps on a 12.5 ps input ramp
    # stopped AOI22xp5 L ss with "Timestep too small", so the ramp bounds it too
    shortest = min(steps[0], min(rise, fall) / FAST_RAMP_STEPS)
    step = settings["step_scale"] * min(max(shortest, span / WINDOW_STEPS), steps[1],
                                        min(rise, fall) / RAMP_STEPS)
    return {"slew": slew, "load": load, "rise_ramp": rise, "fall_ramp": fall, "second": second,
            "stop": second + fall + span, "span": span, "max_step": step, "slew_label": f"{slew * 1e12:g} ps",
            "load_label": f"{load * 1e15:g} fF"}


def render_arc(context, cell, state, points, supply=None, settings=SETTINGS):
    supply = context.conditions.supply if supply is None else supply
    return simulate.render(
        "arc.sp", cell=cell.full_name(context.flavour), pin=state.pin, side=state.label, header=context.header,
        netlist=context.netlist, supply=supply, start=START, connections=cells.connections(cell, state, "a", "y"),
        source=source_points(context.conditions), levels=levels(context.conditions, state.sense, supply),
        points=points, reltol=settings["reltol"])


def read_point(found, state, point, values):
    """(rise Edge, fall Edge), or None when an edge's last threshold came too late in its window"""
    if any(values[name] <= 0 for name in MEASURES):
        return None
    half = point["span"] / 2
    first_end = max(values["lower_first"], values["upper_first"])
    second_end = max(values["lower_second"], values["upper_second"])
    if first_end > START + point["rise_ramp"] + half or second_end > point["second"] + point["fall_ramp"] + half:
        return None
    first = levels(found, state.sense, 1.0)["first_edge"]
    edges = {}
    for order, output in (("first", first), ("second", "fall" if first == "rise" else "rise")):
        delay = values[f"out_{order}"] - values[f"in_{order}"]
        slew = abs(values[f"upper_{order}"] - values[f"lower_{order}"]) / found.slew_derate
        glitch = any(values[f"{name}_{order}_again"] > 0 for name in ("out", "lower", "upper"))
        edges[output] = Edge(delay, slew, glitch)
    return edges["rise"], edges["fall"]


def run_arcs(context, jobs, name="arc", settings=SETTINGS):
    """jobs: (cell, side state, guessed delay against load, [(slew, load)]); returns ({key: ArcPoint},
    {state key: usage}), key (cell, pin, side, slew, load); usage counts the transients, their CPU time and its share
    in each output edge's window"""
    found = context.conditions
    spans = {}
    for cell, state, guess, points in jobs:
        for slew, load in points:
            spans[(cell.name, state.pin, state.label, slew, load)] = WINDOW_DELAYS * guess(load)
    runs = {}
    usage = {(cell.name, state.pin, state.label): {"transients": 0, "cpu_seconds": 0.0, "cpu_rise": 0.0,
                                                   "cpu_fall": 0.0} for cell, state, _, _ in jobs}
    for doubling in range(DOUBLINGS + 1):
        batches, members = [], []
        for cell, state, _, points in jobs:
            keys = [(cell.name, state.pin, state.label, slew, load) for slew, load in points]
            keys = [key for key in keys if key not in runs]
            if not keys:
                continue
            rendered = [arc_point(found, key[3], key[4], spans[key], settings, context.kit.arc_steps) for key in keys]
            label = state.label.replace("=", "").replace(" ", "_")
            batches.append((f"{name}_{cell.name}_{state.pin}_{label}_{context.flavour}_{context.corner}_{doubling}",
                            lambda points, cell=cell, state=state: render_arc(context, cell, state, points,
                                                                              settings=settings), rendered))
            members.append((cell, state, keys, rendered))
        if not batches:
            break
        results = simulate.run_points(context, batches, MEASURES + AGAIN + STEPS,
                                      weight=lambda values: values["steps_all"])

        for (cell, state, keys, rendered), found_points in zip(members, results):
            spent = usage[(cell.name, state.pin, state.label)]
            first = levels(found, state.sense, 1.0)["first_edge"]
            second = "fall" if first == "rise" else "rise"
            for key, point, (values, cpu) in zip(keys, rendered, found_points):
                spent["transients"] += 1
                spent["cpu_seconds"] += cpu
                share = values["steps_first"] / values["steps_all"]
                spent[f"cpu_{first}"] += cpu * share
                spent[f"cpu_{second}"] += cpu * (1 - share)
                edges = read_point(found, state, point, values)
                if edges is None:
                    spans[key] *= 2
                    continue
                runs[key] = ArcPoint(key[3], key[4], *edges, point["stop"])
    missing = [key for key in spans if key not in runs]
    if missing:
        raise ArcError(f"{name} {context.label}: an output edge had not crossed its last threshold in the first half "
                       f"of its window after {DOUBLINGS} doublings at " + ", ".join(
                           f"{cell} {pin} ({side}) {slew * 1e12:g} ps {load * 1e15:g} fF"
                           for cell, pin, side, slew, load in missing))
    return runs, usage


class Surface:
    """bicubic spline through a grid in log slew and log load"""

    def __init__(self, slews, loads, values):
        values = np.asarray(values, dtype=float)
        if values.shape != (len(slews), len(loads)):
            raise ArcError(f"a {len(slews)} x {len(loads)} grid cannot hold values of shape {values.shape}")
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ArcError("a log surface needs positive values")
        self.spline = RectBivariateSpline(np.log(slews), np.log(loads), np.log(values), kx=3, ky=3, s=0)

    def __call__(self, slews, loads):
        return np.exp(self.spline(np.log(np.asarray(slews, dtype=float)), np.log(np.asarray(loads, dtype=float))))


class EdgeModel:
    """delay as log(d + T/2) and slew as log slew, T the full input ramp; T/2 stands for the threshold offset"""

    def __init__(self, found, direction, slews, loads, delays, slews_out):
        self.found = found
        self.direction = direction
        offsets = np.array([input_offset(found, slew, direction) for slew in slews])
        shifted = np.asarray(delays, dtype=float) + offsets[:, None]
        if np.any(shifted <= 0):
            raise ArcError("an output crossed its threshold before the input ramp began")
        self.delay_surface = Surface(slews, loads, shifted)
        self.slew_surface = Surface(slews, loads, slews_out)

    def delay(self, slews, loads):
        offsets = np.array([input_offset(self.found, slew, self.direction) for slew in np.atleast_1d(slews)])
        return self.delay_surface(slews, loads) - offsets[:, None]

    def slew(self, slews, loads):
        return self.slew_surface(slews, loads)


def fit_edge(found, state, output, slews, loads, runs, cell_name):
    key = (cell_name, state.pin, state.label)
    delays = [[runs[(*key, slew, load)].edge(output).delay for load in loads] for slew in slews]
    slews_out = [[runs[(*key, slew, load)].edge(output).slew for load in loads] for slew in slews]
    return EdgeModel(found, input_direction(output, state.sense), slews, loads, delays, slews_out)


def dense(values, steps=DENSE_STEPS):
    points = [values[0]]
    for low, high in zip(values[:-1], values[1:]):
        points.extend(low + (high - low) * step / steps for step in range(1, steps + 1))
    return np.array(points)


def refine(function, slews, loads, share=TABLE_SHARE, most=MOST_POINTS):
    """index_1, index_2, values and the worst dense point against the function; the interval whose midpoint strays
    furthest from the straight line through its ends, on either axis, is halved until the table holds"""
    dense_slews, dense_loads = dense(slews), dense(loads)
    exact = function(dense_slews, dense_loads)
    index_1, index_2 = list(slews), list(loads)
    while True:
        values = function(index_1, index_2)
        table = liberty.bilinear(index_1, index_2, values, dense_slews, dense_loads)
        found = stage.ratios(table, exact, share)
        row, column = np.unravel_index(np.argmax(found), found.shape)
        ratio = float(found[row, column])
        worst = {"slew": float(dense_slews[row]), "load": float(dense_loads[column]),
                 "measured": float(exact[row, column]), "predicted": float(table[row, column]), "ratio": ratio}
        if ratio <= 1:
            break
        middles_1 = centres(index_1)
        middles_2 = centres(index_2)
        on_grid = function(index_1, dense_loads)
        straight_1 = stage.ratios((on_grid[:-1] + on_grid[1:]) / 2, function(middles_1, dense_loads),
                                  share).max(axis=1)
        on_grid = function(dense_slews, index_2)
        straight_2 = stage.ratios((on_grid[:, :-1] + on_grid[:, 1:]) / 2, function(dense_slews, middles_2),
                                  share).max(axis=0)
        worst_1 = int(np.argmax(straight_1)) if len(index_1) < most else None
        worst_2 = int(np.argmax(straight_2)) if len(index_2) < most else None
        if worst_1 is None and worst_2 is None:
            break
        if max(straight_1.max(), straight_2.max()) <= 1:
            # every midpoint holds while a dense point does not, as beside a step, so the intervals that hold the
            # worst dense point are the candidates, and the one that spans more dense points is halved
            interval_1 = min(int(np.searchsorted(index_1, dense_slews[row], side="right")) - 1, len(index_1) - 2)
            interval_2 = min(int(np.searchsorted(index_2, dense_loads[column], side="right")) - 1, len(index_2) - 2)
            spread_1 = np.count_nonzero((dense_slews > index_1[interval_1]) & (dense_slews < index_1[interval_1 + 1]))
            spread_2 = np.count_nonzero((dense_loads > index_2[interval_2]) & (dense_loads < index_2[interval_2 + 1]))
            first = worst_1 is not None and (worst_2 is None or spread_1 >= spread_2)
            worst_1, worst_2 = (interval_1, None) if first else (None, interval_2)
        if worst_2 is None or (worst_1 is not None and straight_1[worst_1] >= straight_2[worst_2]):
            index_1 = sorted(index_1 + [middles_1[worst_1]])
        else:
            index_2 = sorted(index_2 + [middles_2[worst_2]])
    return tuple(index_1), tuple(index_2), values, worst


def worst_entry(points):
    """the entry of largest ratio; the first of equal ratios is kept"""
    if not points:
        raise ArcError("no point to judge")
    return max(points, key=lambda point: point["ratio"])


def fmt_error(entry):
    """an error in the form the pending list takes, such as +5.12% at 320 ps, 0.72 fF"""
    measured, predicted = entry["measured"], entry["predicted"]
    error_ps = (predicted - measured) * 1e12
    text = f"{error_ps:+.2f} ps" if abs(measured) * MODEL_SHARE[0] < MODEL_SHARE[1] else \
        f"{(predicted - measured) / abs(measured) * 100:+.2f}%"
    return f"{text} at {entry['slew'] * 1e12:g} ps, {entry['load'] * 1e15:g} fF"


def judge_model(model, measured, output, unseen):
    """every unseen centre of one edge model, delay and slew, with its ratio to the model's share; measured holds an
    ArcPoint a centre"""
    points = []
    for slew, load in unseen:
        edge = measured[(slew, load)].edge(output)
        for quantity, value in (("delay", edge.delay), ("slew", edge.slew)):
            predicted = float(getattr(model, quantity)([slew], [load])[0, 0])
            points.append({"quantity": quantity, "edge": output, "slew": slew, "load": load, "measured": value,
                           "predicted": predicted, "ratio": float(stage.ratios(predicted, value, MODEL_SHARE))})
    return points


def when(state):
    """the side state as a Liberty condition, such as A2 * !B1 * !B2"""
    return " * ".join(name if value else f"!{name}" for name, value in state.others)


def sdf_condition(state):
    return " & ".join(name if value else f"~{name}" for name, value in state.others)


def table_errors(tables, measured, unseen):
    """the written tables against ngspice at the unseen centres, under the whole 5% or 2 ps bound"""
    bound = (MODEL_SHARE[0] + TABLE_SHARE[0], MODEL_SHARE[1] + TABLE_SHARE[1])
    points = []
    for output in EDGES:
        for quantity, table in (("delay", tables[f"cell_{output}"]), ("slew", tables[f"{output}_transition"])):
            for slew, load in unseen:
                value = getattr(measured[(slew, load)].edge(output), quantity)
                predicted = liberty.lookup(table, slew, load)
                points.append({"quantity": quantity, "edge": output, "slew": slew, "load": load, "measured": value,
                               "predicted": predicted, "ratio": float(stage.ratios(predicted, value, bound))})
    return points


class Slowest:
    """the slowest of several side states point by point, with the slew of that same state"""

    def __init__(self, models):
        if not models:
            raise ArcError("no side state to choose from")
        self.models = models

    def choice(self, slews, loads):
        delays = np.stack([model.delay(slews, loads) for model in self.models])
        return delays, np.argmax(delays, axis=0)

    def delay(self, slews, loads):
        return self.choice(slews, loads)[0].max(axis=0)

    def slew(self, slews, loads):
        _, chosen = self.choice(slews, loads)
        found = np.stack([model.slew(slews, loads) for model in self.models])
        return np.take_along_axis(found, chosen[None], axis=0)[0]


def slowest_edge(edges):
    """the edge of largest delay with its own slew; the first of equal delays is kept"""
    if not edges:
        raise ArcError("no side state to choose from")
    return max(edges, key=lambda edge: edge.delay)


def slowest_point(points):
    """the slowest side state of each output edge at one point"""
    first = points[0]
    return ArcPoint(first.slew, first.load, slowest_edge([point.rise for point in points]),
                    slowest_edge([point.fall for point in points]), max(point.window for point in points))


def table_functions(models):
    """(table kind, the model that fills it) of both output edges"""
    return [(name, function) for output in EDGES
            for name, function in ((f"cell_{output}", models[output].delay),
                                   (f"{output}_transition", models[output].slew))]


def refined_table(function, slews, loads, table_type, most=MOST_POINTS):
    index_1, index_2, values, worst = refine(function, slews, loads, most=most)
    return table_type(index_1, index_2, tuple(tuple(float(value) for value in row) for row in values)), worst


def timing_group(slews, loads, models, measured, table_type, band=(), most=MOST_POINTS):
    """refined tables of one timing group from its edge models, and both judged at the unseen centres and at the
    points of a light-load band"""
    unseen = unseen_points(slews, loads)
    tables, refinement = {}, {}
    for name, function in table_functions(models):
        tables[name], worst = refined_table(function, slews, loads, table_type, most)
        # the header's grid alone and the plan's 13 points, for the report
        bare = refine(function, slews, loads, most=len(slews))[3]["ratio"]
        plan = refine(function, slews, loads, most=PLAN_POINTS)[3]["ratio"]
        refinement[name] = {**worst, "bare_ratio": bare, "plan_ratio": plan}
    judged = [point for output in EDGES for point in judge_model(models[output], measured, output, unseen)]
    inside = band_points(slews, band)
    return {"tables": tables, "refinement": refinement, "model_points": judged,
            "table_points": table_errors(tables, measured, unseen),
            "band_model_points": [point for output in EDGES
                                  for point in judge_model(models[output], measured, output, inside)],
            "band_table_points": table_errors(tables, measured, inside)}


def pin_groups(found, cell, pin, slews, loads, runs, table_type, band=(), most=MOST_POINTS):
    """one timing group a side state, with its when where the pin has several, and where they share a sense one
    more without when that holds the slowest state point by point, as a tool that ignores when must see it"""
    states = cell.side_states()[pin]
    points = training_points(slews, loads) + unseen_points(slews, loads) + band_points(slews, band)
    measured = {state.label: {point: runs[(cell.name, pin, state.label, *point)] for point in points}
                for state in states}
    models = {state.label: {output: fit_edge(found, state, output, slews, loads, runs, cell.name) for output in EDGES}
              for state in states}
    several = len(states) > 1
    groups = []
    for state in states:
        group = timing_group(slews, loads, models[state.label], measured[state.label], table_type, band, most)
        groups.append({"pin": pin, "side": state.label, "sense": state.sense,
                       "when": when(state) if several else None, "sdf_cond": sdf_condition(state) if several else None,
                       **group})
    if several and len({state.sense for state in states}) == 1:
        slowest = {point: slowest_point([measured[state.label][point] for state in states]) for point in points}
        group = timing_group(slews, loads, {output: Slowest([models[state.label][output] for state in states])
                                            for output in EDGES}, slowest, table_type, band, most)
        groups.append({"pin": pin, "side": SLOWEST, "sense": states[0].sense, "when": None, "sdf_cond": None,
                       **group})
    return groups


def template_grids(found, kit_cells, lightest):
    """{cell name: (slews, loads)} from the header's delay template, the loads scaled by the drive in the name"""
    return {cell.name: axes(found, cell.drive, lightest) for cell in kit_cells}


def template_bands(found, kit_cells, grids):
    """{cell name: the loads of its light-load band}, empty where the axis starts at the template's first load"""
    return {cell.name: light_band(found, cell.drive, grids[cell.name][1]) for cell in kit_cells}


def effort_guesses(kit_cells, tau, unit_capacitance):
    """{cell name: guessed delay against load}, unit_capacitance the input capacitance of an x2 inverter"""
    return {cell.name: effort_guess(tau, unit_capacitance * cell.drive / 2) for cell in kit_cells}


def drive_load(runs, target, name):
    """the next load to run towards an output slew of target, and whether the nearest run already holds it; runs
    [(load, slew)] of the cell name, on the slower output edge. The next load is the secant through the two runs
    nearest the target, or, where that secant has no new positive load, the middle of the tightest interval of loads
    whose runs lie on either side of the target, because a load already run would only repeat its run"""
    if len(runs) < 2:
        raise ArcError(f"{name}: a drive estimate needs two runs at different loads")
    nearest = sorted(runs, key=lambda run: abs(run[1] - target))
    (load_1, slew_1), (load_2, slew_2) = nearest[:2]
    if abs(slew_1 - target) <= DRIVE_SHARE * target:
        return load_1, True

    def already_run(load):
        return any(abs(load - run[0]) <= 1e-9 * run[0] for run in runs)

    if not slew_1 != slew_2 or load_1 == load_2:
        why = (f"two drive runs give the same slew or load ({load_1:g} F, {slew_1:g} s and {load_2:g} F, "
               f"{slew_2:g} s)")
    else:
        estimate = load_1 + (target - slew_1) * (load_2 - load_1) / (slew_2 - slew_1)
        if not estimate > 0:
            why = (f"the drive runs ({load_1:g} F, {slew_1:g} s and {load_2:g} F, {slew_2:g} s) put a slew of "
                   f"{target:g} s at a load of {estimate:g} F")
        elif already_run(estimate):
            why = (f"the secant through the drive runs at {load_1:g} F and {load_2:g} F lands on {estimate:g} F, "
                   "which was run already")
        else:
            return estimate, False

    below = [load for load, slew in runs if slew < target]
    above = [load for load, slew in runs if slew > target]
    if below and above:
        middle = (max(below) + min(above)) / 2
        if not already_run(middle):
            return middle, False
    raise ArcError(f"{name}: {why}, and no new load lies between runs on either side of a slew of {target:g} s")


def measure_drive(context, kit_cells, lightest):
    """{cell name: record} with the load at which the cell's slower output edge reaches the header's
    default_max_transition from its fastest input slew, and every drive run; the first input's first side state
    is driven, two loads first (lightest, and DRIVE_SPREAD times it per unit of drive) and then secant steps"""
    found = context.conditions
    slew = conditions.driver_slew_axis(found)[0]
    target = found.max_transition
    guess = lambda load: DRIVE_WINDOW * target
    states = {cell.name: cell.side_states()[cell.inputs[0]][0] for cell in kit_cells}
    loads = {cell.name: [lightest, lightest * DRIVE_SPREAD * cell.drive] for cell in kit_cells}
    runs, found_loads = {cell.name: [] for cell in kit_cells}, {}
    for attempt in range(DRIVE_PASSES):
        jobs = [(cell, states[cell.name], guess, [(slew, load) for load in loads[cell.name]])
                for cell in kit_cells if cell.name not in found_loads]
        if not jobs:
            break
        measured, _ = run_arcs(context, jobs, f"drive{attempt}")
        for cell, state, _, points in jobs:
            for point in points:
                edges = measured[(cell.name, state.pin, state.label, *point)]
                runs[cell.name].append({"load": point[1], "rise_slew": edges.rise.slew, "fall_slew": edges.fall.slew,
                                        "rise_delay": edges.rise.delay, "fall_delay": edges.fall.delay})
            load, done = drive_load([(run["load"], max(run["rise_slew"], run["fall_slew"]))
                                     for run in runs[cell.name]], target, cell.name)
            if done:
                found_loads[cell.name] = load
            loads[cell.name] = [load]
    missing = [cell.name for cell in kit_cells if cell.name not in found_loads]
    if missing:
        raise ArcError(f"{context.label}: no load within {DRIVE_SHARE:.0%} of a {target * 1e12:g} ps output slew "
                       f"after {DRIVE_PASSES} passes of drive runs for {', '.join(missing)}")
    return {cell.name: {"slew": slew, "target": target, "load": found_loads[cell.name], "runs": runs[cell.name]}
            for cell in kit_cells}


def drive_grids(found, drive, lightest, points=DRIVE_AXIS_POINTS):
    """{cell name: (slews, loads)}, the slews from the header's driver waveform and the loads in geometric steps from
    the lightest input pin to the load of the cell's measured drive"""
    slews = conditions.driver_slew_axis(found)
    grids = {}
    for name, record in drive.items():
        if not record["load"] > lightest:
            raise ArcError(f"{name}: the load of its drive, {record['load']:g} F, is not above the lightest input pin, "
                           f"{lightest:g} F")
        grids[name] = (slews, tuple(float(value) for value in np.geomspace(lightest, record["load"], points)))
    return grids


def drive_guess(record):
    """a cell's guessed delay against load: the line through its drive runs' delay plus slew of the slower edge,
    which reaches past the output's last threshold, held above the least of them"""
    loads = [run["load"] for run in record["runs"]]
    delays = [max(run["rise_delay"] + run["rise_slew"], run["fall_delay"] + run["fall_slew"]) for run in record["runs"]]
    slope, intercept = (float(value) for value in np.polyfit(loads, delays, 1))
    return lambda load: max(min(delays), intercept + slope * load)


def drive_guesses(drive):
    return {name: drive_guess(record) for name, record in drive.items()}


def characterise_arcs(context, kit_cells, grids, guesses, table_type, bands=None):
    """arc runs, models, tables and their errors of every cell, one timing group a side state, and the rerun of the
    settings sample; grids gives each cell's (slews, loads), guesses its guessed delay against load, bands the loads
    of its light-load band if it has one, and table_type builds a table from (index_1, index_2, values)"""
    found = context.conditions
    bands = {cell.name: () for cell in kit_cells} | (bands or {})
    jobs = []
    for cell in kit_cells:
        slews, loads = grids[cell.name]
        points = training_points(slews, loads) + unseen_points(slews, loads) + band_points(slews, bands[cell.name])
        for states in cell.side_states().values():
            for state in states:
                jobs.append((cell, state, guesses[cell.name], points))
    runs, usage = run_arcs(context, jobs)
    check = settings_check(context, settings_sample(kit_cells, grids, guesses), runs)

    results = {cell.name: cell_result(found, cell, *grids[cell.name], runs, usage, table_type, bands[cell.name],
                                      context.kit.table_points)
               for cell in kit_cells}
    return results, runs, check


def settings_sample(kit_cells, grids, guesses):
    """the first side state of every cell's first input at the four corners of its grid and its middle point"""
    jobs = []
    for cell in kit_cells:
        slews, loads = grids[cell.name]
        state = cell.side_states()[cell.inputs[0]][0]
        points = [(slews[row], loads[column]) for row in (0, -1) for column in (0, -1)]
        points.append((slews[len(slews) // 2], loads[len(loads) // 2]))
        jobs.append((cell, state, guesses[cell.name], points))
    return jobs


def settings_check(context, jobs, runs):
    """the sample run again at TIGHTER; every delay and slew must stay within SETTINGS_SHARE of the run at
    SETTINGS, and the worst entry is returned with the transients and CPU time of both"""
    tighter, usage = run_arcs(context, jobs, "tighter", TIGHTER)
    entries = settings_entries(runs, tighter)
    worst = worst_entry(entries)
    if worst["ratio"] > 1:
        raise ArcError(f"{context.label}: {worst['cell']} {worst['pin']} ({worst['side']}) {worst['edge']} "
                       f"{worst['quantity']} moved {fmt_error(worst)} at tighter settings (reltol "
                       f"{TIGHTER['reltol']:g}, steps x{TIGHTER['step_scale']:g}), more than 0.1% or 0.05 ps")
    return {"settings": SETTINGS, "tighter": TIGHTER, "points": len(tighter), "worst": worst,
            "cpu_seconds": sum(spent["cpu_seconds"] for spent in usage.values())}


def settings_entries(runs, tighter):
    """every delay and slew of the points run again, the tighter run standing as the measured value"""
    entries = []
    for key, again in tighter.items():
        if key not in runs:
            raise ArcError(f"{key}: a point of the settings sample has no first run to compare with")
        cell, pin, side, slew, load = key
        for output in EDGES:
            for quantity in ("delay", "slew"):
                value = getattr(runs[key].edge(output), quantity)
                reference = getattr(again.edge(output), quantity)
                entries.append({"cell": cell, "pin": pin, "side": side, "edge": output, "quantity": quantity,
                                "slew": slew, "load": load, "measured": reference, "predicted": value,
                                "ratio": float(stage.ratios(value, reference, SETTINGS_SHARE))})
    return entries


def cell_result(found, cell, slews, loads, runs, usage, table_type, band=(), most=MOST_POINTS):
    """the timing groups of one cell with their errors; a slowest-state group that misses is left out alone,
    because every state keeps its own group"""
    groups, left_out = [], []
    for pin in cell.inputs:
        for group in pin_groups(found, cell, pin, slews, loads, runs, table_type, band, most):
            # the slowest-state group reads its states' runs and costs no transient of its own
            group["usage"] = ({"transients": 0, "cpu_seconds": 0.0, "cpu_rise": 0.0, "cpu_fall": 0.0}
                              if group["side"] == SLOWEST
                              else usage[(cell.name, pin, group["side"])])
            group["glitches"] = glitches(runs, cell.name, pin, group["side"])
            worst = worst_of([group])
            if group["side"] == SLOWEST and worst["worst_ratio"] > 1:
                left_out.append({"pin": pin, **worst, "most_points": most})
            else:
                groups.append(group)
    result = {"slews": slews, "loads": loads, "groups": groups, "left_out_groups": left_out, **worst_of(groups),
              "most_points": most}
    if band:
        result["band"] = band_figures(found, cell, slews, loads, runs, groups, table_type, band, most)
    return result


def band_figures(found, cell, slews, loads, runs, groups, table_type, band, most=MOST_POINTS):
    """the worst table entry against ngspice in the light-load band, under the whole 5% or 2 ps, as written and as
    the grid without the band's middle load would have written it"""
    fewer = loads[:1] + loads[2:]
    inside = band_points(slews, band)
    without = []
    for group in groups:
        if group["side"] == SLOWEST:
            continue
        state = next(state for state in cell.side_states()[group["pin"]] if state.label == group["side"])
        models = {output: fit_edge(found, state, output, slews, fewer, runs, cell.name) for output in EDGES}
        tables = {name: refined_table(function, slews, fewer, table_type, most)[0]
                  for name, function in table_functions(models)}
        measured = {point: runs[(cell.name, group["pin"], group["side"], *point)] for point in inside}
        without += [{**entry, "pin": group["pin"], "side": group["side"]}
                    for entry in table_errors(tables, measured, inside)]
    written = [{**entry, "pin": group["pin"], "side": group["side"]} for group in groups
               for entry in group["band_table_points"]]
    return {"loads": list(band), "points": len(inside), "with_middle": worst_entry(written),
            "without_middle": worst_entry(without)}


def worst_of(groups):
    """the worst model entry at the unseen centres and the worst table against its model, over timing groups"""
    model_worst = worst_entry([{**entry, "pin": group["pin"], "side": group["side"]}
                               for group in groups for entry in group["model_points"] + group["band_model_points"]])
    table_worst = worst_entry([{**entry, "pin": group["pin"], "side": group["side"], "table": name}
                               for group in groups for name, entry in group["refinement"].items()])
    return {"model_worst": model_worst, "table_worst": table_worst,
            "worst_ratio": max(model_worst["ratio"], table_worst["ratio"])}


def glitches(runs, cell_name, pin, side):
    """{edge: [(slew, load)]} of the points whose output crossed a threshold more than once"""
    found = {output: [] for output in EDGES}
    for (cell, run_pin, run_side, slew, load), point in sorted(runs.items()):
        if (cell, run_pin, run_side) == (cell_name, pin, side):
            for output in EDGES:
                if point.edge(output).glitch:
                    found[output].append((slew, load))
    return found


def summary(results):
    """what the reports need of every cell: errors, table sizes and the cost of each side state"""
    found = {}
    for name, result in results.items():
        groups = []
        for group in result["groups"]:
            groups.append({**{key: value for key, value in group.items() if key != "tables"},
                           "sizes": {table: [len(value.index_1), len(value.index_2)]
                                     for table, value in group["tables"].items()}})
        found[name] = {"model_worst": result["model_worst"], "table_worst": result["table_worst"],
                       "worst_ratio": result["worst_ratio"], "groups": groups}
        if "band" in result:
            found[name]["band"] = result["band"]
    return found
