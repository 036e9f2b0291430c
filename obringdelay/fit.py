from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares

from . import stage
from .errors import ObringdelayError

FORMS = ("quadratic", "constant")


class FitError(ObringdelayError):
    pass


@dataclass(frozen=True)
class Triangle:
    r: float
    c_load: float
    gamma_1: float
    gamma_2: float
    nominal: float

    def load(self, supply, added):
        return stage.supply_load(self.c_load, self.gamma_1, self.gamma_2, supply, self.nominal) + added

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
    return stage.triangle_chain(model.load(supply, load), supply, model.r, *device_terms(devices, supply), stages)


def triangle_ring(devices, supply, load, model, stages=stage.RING_STAGES):
    pull_down, pull_up = stage.triangle_delays(model.load(supply, load), supply, model.r,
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


def fit_triangle(devices, delays, step, nominal, form="quadratic"):
    """delays: {(supply, load): measured chain delay}; fits r, C_L and its supply terms to delays and jitters"""
    if form not in FORMS:
        raise FitError(f"triangle form {form!r}: expected one of {', '.join(FORMS)}")
    loads = sorted({load for _, load in delays})
    supplies = sorted({supply for supply, _ in delays})
    jitters = [(supply, lower, load) for load in loads for supply, lower in jitter_pairs(supplies, step)
               if (supply, load) in delays and (lower, load) in delays]
    free = 4 if form == "quadratic" else 2
    if len(delays) + len(jitters) < free or len(supplies) < free - 1:
        raise FitError(f"the {form} triangle fit needs more training points than {len(delays)} delays "
                       f"at {len(supplies)} supplies")

    def model_of(parameters):
        r, c_load, *gammas = parameters
        gamma_1, gamma_2 = gammas if gammas else (0.0, 0.0)
        return Triangle(float(r), float(c_load), float(gamma_1), float(gamma_2), nominal)

    def residuals(parameters):
        model = model_of(parameters)
        errors = []
        for (supply, load), measured in delays.items():
            errors.append((triangle_prediction(devices, supply, load, model) - measured)
                          / stage.allowance(measured))
        for supply, lower, load in jitters:
            measured = delays[(lower, load)] - delays[(supply, load)]
            predicted = (triangle_prediction(devices, lower, load, model)
                         - triangle_prediction(devices, supply, load, model))
            errors.append((predicted - measured) / stage.allowance(measured))
        return errors

    floor = max(max(devices.at(device, "vta", supply) / supply for device in ("nmos", "pmos"))
                for supply, _ in delays)
    start = [min(max(0.9, floor * 1.5), 1.5), 2e-15]
    lower_bounds = [floor * 1.001, 1e-17]
    upper_bounds = [3.0, 1e-12]
    scale = [0.1, 1e-15]
    if form == "quadratic":
        # bounds keep C_L(V) above 0.4 C_L across the training supplies, which span 10% either side
        start += [0.0, 0.0]
        lower_bounds += [-3.0, -30.0]
        upper_bounds += [3.0, 30.0]
        scale += [0.1, 1.0]
    result = least_squares(residuals, start, bounds=(lower_bounds, upper_bounds), x_scale=scale, max_nfev=4000)
    if not result.success:
        raise FitError(f"{form} triangle fit did not converge: {result.message}")
    model = model_of(result.x)
    for supply in supplies:
        if model.load(supply, 0.0) <= 0:
            raise FitError(f"{form} triangle fit gave a C_L that is not positive at {supply:.4f} V")
    return model, len(jitters)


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
