import numpy as np
from scipy.optimize import least_squares

from . import stage


class FitError(Exception):
    pass


def jitter_pairs(supplies, step):
    """pairs (V, V - step) of training supplies that lie exactly one step apart"""
    pairs = []
    for supply in supplies:
        lower = [other for other in supplies if abs(supply - step - other) < 1e-9]
        if lower:
            pairs.append((supply, lower[0]))
    return pairs


def triangle_prediction(devices, supply, load, r, c_load):
    return stage.triangle_chain(
        c_load + load, supply, r,
        devices.at("nmos", "vta", supply), devices.at("pmos", "vta", supply),
        devices.at("nmos", "k", supply), devices.at("pmos", "k", supply),
        devices.width("nmos"), devices.width("pmos"))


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


def fit_triangle(devices, delays, step):
    """delays: {(supply, load): measured chain delay}; fits r and C_L to delays and jitters together"""
    if len(delays) < 2:
        raise FitError("the triangle fit needs at least two training delays")
    loads = sorted({load for _, load in delays})
    supplies = sorted({supply for supply, _ in delays})
    jitters = [(supply, lower, load) for load in loads for supply, lower in jitter_pairs(supplies, step)
               if (supply, load) in delays and (lower, load) in delays]

    def residuals(parameters):
        r, c_load = parameters
        errors = []
        for (supply, load), measured in delays.items():
            errors.append((triangle_prediction(devices, supply, load, r, c_load) - measured)
                          / stage.allowance(measured))
        for supply, lower, load in jitters:
            measured = delays[(lower, load)] - delays[(supply, load)]
            model = (triangle_prediction(devices, lower, load, r, c_load)
                     - triangle_prediction(devices, supply, load, r, c_load))
            errors.append((model - measured) / stage.allowance(measured))
        return errors

    floor = max(max(devices.at(device, "vta", supply) / supply for device in ("nmos", "pmos"))
                for supply, _ in delays)
    start = [min(max(0.9, floor * 1.5), 1.5), 2e-15]
    result = least_squares(residuals, start, bounds=([floor * 1.001, 1e-17], [3.0, 1e-12]),
                           x_scale=[0.1, 1e-15], max_nfev=2000)
    if not result.success:
        raise FitError(f"triangle fit did not converge: {result.message}")
    r, c_load = (float(value) for value in result.x)
    return {"r": r, "c_load": c_load, "jitter_points": len(jitters)}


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
