import math

import numpy as np

from .errors import ObringdelayError

STAGES = 10
RING_STAGES = 11
RING_LEAST_STAGES = 5
ALLOWANCE_FRACTION = 0.05
ALLOWANCE_FLOOR = 2e-12


class ModelError(ObringdelayError):
    pass


def triangle_delays(load, supply, r, vtan, vtap, kn, kp, wn, wp):
    for name, threshold in (("V_TAN", vtan), ("V_TAP", vtap)):
        if r * supply <= threshold:
            raise ModelError(f"r V = {r * supply:.4f} V is not above {name} = {threshold:.4f} V: "
                             "the triangle model has no solution")
    if load <= 0 or min(kn, kp, wn, wp) <= 0:
        raise ModelError("load, K and W must be positive")
    product = r * wn * wp * kn * kp
    pull_down = 2 * load * math.sqrt(vtap / (product * (r * supply - vtap)))
    pull_up = 2 * load * math.sqrt(vtan / (product * (r * supply - vtan)))
    return pull_down, pull_up


def triangle_chain(load, supply, r, vtan, vtap, kn, kp, wn, wp, stages=STAGES):
    pull_down, pull_up = triangle_delays(load, supply, r, vtan, vtap, kn, kp, wn, wp)
    return stages / 2 * (pull_down + pull_up)


def in_supply(value, term_1, term_2, supply, nominal):
    """value (1 + term_1 x + term_2 x^2) with x = (V - V_nom) / V_nom, as r(V) and C_L(V) take it"""
    x = (supply - nominal) / nominal
    return value * (1 + term_1 * x + term_2 * x * x)


def check_ring_stages(stages):
    # a 3-stage ring runs 3 to 5% faster a stage than the chain, and an even ring does not oscillate
    if stages % 2 == 0 or stages < RING_LEAST_STAGES:
        raise ModelError(f"a ring needs an odd number of stages, at least {RING_LEAST_STAGES}, not {stages}")


def ring_period(pull_down, pull_up, stages=RING_STAGES):
    check_ring_stages(stages)
    return stages * (pull_down + pull_up)


def weighted_idsat_chain(load, supply, k_weight, idsat_n, idsat_p, stages=STAGES):
    if k_weight <= 0 or idsat_n <= 0 or idsat_p <= 0:
        raise ModelError("k_weight and Idsat must be positive")
    stage = load * supply * (1 / idsat_n + 1 / idsat_p) / (2 * k_weight)
    return stages * stage


def effective_current_chain(load, supply, high_n, low_n, high_p, low_p, stages=STAGES):
    effective_n = (high_n + low_n) / 2
    effective_p = (high_p + low_p) / 2
    if effective_n <= 0 or effective_p <= 0:
        raise ModelError("effective drive current must be positive")
    pull_down = load * supply / (2 * effective_n)
    pull_up = load * supply / (2 * effective_p)
    return stages / 2 * (pull_down + pull_up)


def allowance(reference):
    return max(ALLOWANCE_FRACTION * abs(reference), ALLOWANCE_FLOOR)


def ratios(predicted, measured, share):
    """each point's error over its own allowance, the larger of a share of the measured value and a floor"""
    predicted = np.asarray(predicted, dtype=float)
    measured = np.asarray(measured, dtype=float)
    return np.abs(predicted - measured) / np.maximum(share[0] * np.abs(measured), share[1])


def error_ratio(predicted, reference):
    """largest error over each point's own allowance"""
    if len(predicted) != len(reference) or not reference:
        raise ModelError(f"error ratio needs matching, non-empty lists ({len(predicted)} and {len(reference)})")
    found = []
    for model, measured in zip(predicted, reference):
        if not (math.isfinite(model) and math.isfinite(measured)):
            raise ModelError("error ratio of a non-finite value")
        found.append(abs(model - measured) / allowance(measured))
    return max(found)


def worst_relative_error_pct(predicted, reference):
    if len(predicted) != len(reference) or not reference:
        raise ModelError(f"relative error needs matching, non-empty lists ({len(predicted)} and {len(reference)})")
    errors = []
    for model, measured in zip(predicted, reference):
        if not (math.isfinite(model) and math.isfinite(measured)) or measured == 0:
            raise ModelError("relative error of a non-finite or zero value")
        errors.append(abs(model - measured) / abs(measured) * 100)
    return max(errors)
