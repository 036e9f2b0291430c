from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares

from . import stage
from .errors import ObringdelayError

LOADS = ("constant", "linear", "quadratic", "measured")
WEIGHTS = ("allowance", "relative")
R_TERMS = ("rho_1", "rho_2")
LOAD_TERMS = {"constant": (), "linear": ("gamma_1",), "quadratic": ("gamma_1", "gamma_2"), "measured": ()}
# bounds of the supply terms keep r(V) above 0.8 r and C_L(V) above 0.4 C_L while |x| <= SUPPLY_SPAN
SUPPLY_SPAN = 0.1
BOUNDS = {"rho_1": (-1.0, 1.0, 0.1), "rho_2": (-10.0, 10.0, 1.0), "gamma_1": (-3.0, 3.0, 0.1),
          "gamma_2": (-30.0, 30.0, 1.0)}
LEAST_R_FACTOR = 1 - BOUNDS["rho_1"][1] * SUPPLY_SPAN - BOUNDS["rho_2"][1] * SUPPLY_SPAN ** 2


class FitError(ObringdelayError):
    pass


@dataclass(frozen=True)
class Form:
    """free terms of a triangle fit: supply terms of r, the load's supply dependence, the residual weights"""
    r_terms: int
    load: str
    weights: str = "allowance"

    def __post_init__(self):
        if self.r_terms not in (0, 1, 2) or self.load not in LOADS or self.weights not in WEIGHTS:
            raise FitError(f"triangle form {self.r_terms}, {self.load!r}, {self.weights!r}: r takes 0 to 2 supply "
                           f"terms, the load is one of {', '.join(LOADS)}, the weights one of {', '.join(WEIGHTS)}")

    @property
    def free(self):
        return ("r", "c_load") + R_TERMS[:self.r_terms] + LOAD_TERMS[self.load]

    @property
    def label(self):
        r = ("r constant", "r linear in V", "r quadratic in V")[self.r_terms]
        load = {"constant": "constant C_L", "linear": "C_L linear in V", "quadratic": "C_L quadratic in V",
                "measured": "C_L scaled from C_L,meas(V)"}[self.load]
        return f"{r}, {load}, {self.weights} weights"


CHOSEN = Form(2, "quadratic")
PAPER = Form(0, "constant")


@dataclass(frozen=True)
class Triangle:
    r: float
    c_load: float
    gamma_1: float
    gamma_2: float
    nominal: float
    rho_1: float = 0.0
    rho_2: float = 0.0

    def load(self, supply, added):
        return stage.in_supply(self.c_load, self.gamma_1, self.gamma_2, supply, self.nominal) + added

    def ratio(self, supply):
        return stage.in_supply(self.r, self.rho_1, self.rho_2, supply, self.nominal)

    def as_table(self):
        return asdict(self)


def jitter_pairs(supplies, step):
    """pairs (V, V - step) of training supplies that lie exactly one step apart"""
    pairs = []
    for supply in supplies:
        lower = [other for other in supplies if abs(supply - step - other) < 1e-9]
        if lower:
            pairs.append((supply, lower[0]))
    return pairs


def device_terms(devices, supply):
    return (devices.at("nmos", "vta", supply), devices.at("pmos", "vta", supply),
            devices.at("nmos", "k", supply), devices.at("pmos", "k", supply),
            devices.width("nmos"), devices.width("pmos"))


def triangle_prediction(devices, supply, load, model, stages=stage.STAGES):
    return stage.triangle_chain(model.load(supply, load), supply, model.ratio(supply), *device_terms(devices, supply),
                                stages)


def triangle_jitter(devices, supply, lower, load, model):
    """chain delay at the lower supply less that at the supply"""
    return triangle_prediction(devices, lower, load, model) - triangle_prediction(devices, supply, load, model)


def triangle_ring(devices, supply, load, model, stages=stage.RING_STAGES):
    pull_down, pull_up = stage.triangle_delays(model.load(supply, load), supply, model.ratio(supply),
                                               *device_terms(devices, supply))
    return stage.ring_period(pull_down, pull_up, stages)


def weighted_prediction(devices, supply, load, k_weight, c_measured):
    return stage.weighted_idsat_chain(
        c_measured + load, supply, k_weight,
        devices.at("nmos", "idsat", supply) * devices.width("nmos"),
        devices.at("pmos", "idsat", supply) * devices.width("pmos"))


def effective_prediction(devices, supply, load, c_measured):
    return stage.effective_current_chain(
        c_measured + load, supply,
        devices.at("nmos", "i_high", supply) * devices.width("nmos"),
        devices.at("nmos", "i_low", supply) * devices.width("nmos"),
        devices.at("pmos", "i_high", supply) * devices.width("pmos"),
        devices.at("pmos", "i_low", supply) * devices.width("pmos"))


def measured_shape(measured, nominal):
    """gamma_1 and gamma_2 of C_L,meas(V) / C_L,meas(V_nom), a polynomial in x through the measured stage loads"""
    if len(measured) < 2:
        raise FitError(f"the shape of C_L,meas(V) needs at least two supplies, got {len(measured)}")
    x = np.array([(supply - nominal) / nominal for supply in measured])
    degree = min(2, len(measured) - 1)
    coefficients = np.polyfit(x, np.array(list(measured.values())), degree)[::-1]
    if coefficients[0] <= 0:
        raise FitError("C_L,meas(V) is not positive at the nominal supply")
    terms = [float(value / coefficients[0]) for value in coefficients[1:]] + [0.0]
    return terms[0], terms[1]


def training_jitters(delays, step):
    """(V, V - step, load) of every pair of training delays one step apart at the same load"""
    loads = sorted({load for _, load in delays})
    supplies = sorted({supply for supply, _ in delays})
    return [(supply, lower, load) for load in loads for supply, lower in jitter_pairs(supplies, step)
            if (supply, load) in delays and (lower, load) in delays]


def fit_triangle(devices, delays, step, nominal, form=CHOSEN, measured=None):
    """delays: {(supply, load): measured chain delay}; fits the form's free terms to delays and jitters;
    measured: {supply: C_L,meas}, whose shape the load takes in the measured form"""
    if not isinstance(form, Form):
        raise FitError(f"triangle form {form!r} is not a Form")
    supplies = sorted({supply for supply, _ in delays})
    jitters = training_jitters(delays, step)
    free = form.free
    # each supply polynomial (r's and the load's) needs one supply more than its terms
    if len(delays) + len(jitters) < len(free) or len(supplies) < max(form.r_terms, len(LOAD_TERMS[form.load])) + 1:
        raise FitError(f"the triangle fit ({form.label}) needs more training points than {len(delays)} delays "
                       f"at {len(supplies)} supplies")
    shape = measured_shape(measured or {}, nominal) if form.load == "measured" else (0.0, 0.0)

    def model_of(parameters):
        terms = {"gamma_1": shape[0], "gamma_2": shape[1]}
        terms.update(dict(zip(free, (float(value) for value in parameters))))
        return Triangle(nominal=nominal, **terms)

    def weight(measured_value):
        return stage.allowance(measured_value) if form.weights == "allowance" else abs(measured_value)

    def residuals(parameters):
        model = model_of(parameters)
        errors = []
        for (supply, load), value in delays.items():
            errors.append((triangle_prediction(devices, supply, load, model) - value) / weight(value))
        for supply, lower, load in jitters:
            value = delays[(lower, load)] - delays[(supply, load)]
            errors.append((triangle_jitter(devices, supply, lower, load, model) - value) / weight(value))
        return errors

    floor = max(max(devices.at(device, "vta", supply) / supply for device in ("nmos", "pmos"))
                for supply, _ in delays)
    # r's supply terms may lower r(V) to LEAST_R_FACTOR r, which must stay above the floor
    least = floor * (1.001 / LEAST_R_FACTOR if form.r_terms else 1.001)
    start = [min(max(0.9, least * 1.5), 1.5), 2e-15]
    lower_bounds = [least, 1e-17]
    upper_bounds = [3.0, 1e-12]
    scale = [0.1, 1e-15]
    for name in free[2:]:
        low, high, size = BOUNDS[name]
        start.append(0.0)
        lower_bounds.append(low)
        upper_bounds.append(high)
        scale.append(size)
    result = least_squares(residuals, start, bounds=(lower_bounds, upper_bounds), x_scale=scale, max_nfev=4000)
    if not result.success:
        raise FitError(f"triangle fit ({form.label}) did not converge: {result.message}")
    model = model_of(result.x)
    for supply in supplies:
        if model.load(supply, 0.0) <= 0:
            raise FitError(f"triangle fit ({form.label}) gave a C_L that is not positive at {supply:.4f} V")
    return model, len(jitters)


def supply_folds(delays):
    """(left-out supply, the delays at every other supply, the delays at it), one fold a training supply"""
    supplies = sorted({supply for supply, _ in delays})
    if len(supplies) < 3:
        raise FitError(f"leaving one supply out needs at least three training supplies, got {len(supplies)}")
    for out in supplies:
        kept = {key: value for key, value in delays.items() if key[0] != out}
        held = {key: value for key, value in delays.items() if key[0] == out}
        yield out, kept, held


def leave_one_supply_out(devices, delays, step, nominal, form, measured=None):
    """fits the form without each training supply in turn and predicts the delays at it and the jitters of
    the pairs it belongs to; a fold is inner when its supply lies between two others"""
    supplies = sorted({supply for supply, _ in delays})
    folds = []
    for out, kept, held in supply_folds(delays):
        shape = {supply: value for supply, value in (measured or {}).items() if supply != out}
        model, _ = fit_triangle(devices, kept, step, nominal, form, shape)
        delay_ratios = [abs(triangle_prediction(devices, supply, load, model) - value) / stage.allowance(value)
                        for (supply, load), value in held.items()]
        jitter_ratios, relative = [], []
        for supply, lower, load in training_jitters(delays, step):
            if out not in (supply, lower):
                continue
            value = delays[(lower, load)] - delays[(supply, load)]
            predicted = triangle_jitter(devices, supply, lower, load, model)
            jitter_ratios.append(abs(predicted - value) / stage.allowance(value))
            relative.append(abs(predicted - value) / abs(value) * 100)
        if not delay_ratios or not jitter_ratios:
            raise FitError(f"the fold without {out:.4f} V holds no delay or no jitter pair to predict")
        folds.append({"supply": out, "inner": supplies[0] < out < supplies[-1], "delay_ratio": max(delay_ratios),
                      "jitter_ratio": max(jitter_ratios), "jitter_relative_pct": max(relative)})
    return folds


def fold_worst(folds, inner):
    """worst delay ratio, jitter ratio and relative jitter error over the inner or the end folds"""
    chosen = [fold for fold in folds if fold["inner"] == inner]
    if not chosen:
        raise FitError(f"no {'inner' if inner else 'end'} fold")
    return {key: max(fold[key] for fold in chosen) for key in ("delay_ratio", "jitter_ratio", "jitter_relative_pct")}


def least_worst(scores):
    """the form whose largest worst relative jitter error over the variants is least: {form: [per variant]}"""
    if not scores or any(not values for values in scores.values()):
        raise FitError("choosing a form needs at least one form with figures")
    return min(scores, key=lambda form: max(scores[form]))


def fit_weight(devices, delays, c_measured):
    """k_weight of the weighted Idsat model by least squares on the training delays"""
    unit = [weighted_prediction(devices, supply, load, 1.0, c_measured) for supply, load in delays]
    measured = list(delays.values())
    weights = np.array([1 / stage.allowance(value) for value in measured])
    unit = np.array(unit)
    inverse = float(np.sum(weights**2 * unit * np.array(measured)) / np.sum(weights**2 * unit**2))
    if inverse <= 0:
        raise FitError("k_weight fit gave a non-positive weight")
    return 1 / inverse
