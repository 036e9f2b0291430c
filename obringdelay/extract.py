import numpy as np

from . import netlists, simulate
from .errors import ObringdelayError

SWEEP_STEPS = 100
QUANTITIES = ("vta", "k", "idsat", "i_high", "i_low")
SMOOTHING_DEGREE = 2


class ExtractionError(ObringdelayError):
    pass


def fit_line(vgs, current):
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.shape != current.shape or vgs.size < 3:
        raise ExtractionError(f"fit needs matching vectors of at least 3 points, got {vgs.size} and {current.size}")
    slope, intercept = np.polyfit(vgs, current, 1)
    if slope <= 0:
        raise ExtractionError(f"current does not rise with Vgs (slope {slope:g})")
    return -intercept / slope, slope


def extract_point(supply, fit_currents, idsat, i_high, i_low, steps=SWEEP_STEPS):
    fit_currents = np.asarray(fit_currents, dtype=float)
    if fit_currents.size != steps // 2 + 1:
        raise ExtractionError(f"{supply:.4f} V: expected {steps // 2 + 1} currents from V/2 to V, got {fit_currents.size}")
    vgs = np.linspace(supply / 2, supply, fit_currents.size)
    vta, k = fit_line(vgs, fit_currents)
    return {"vta": vta, "k": k, "idsat": idsat, "i_high": i_high, "i_low": i_low}


def smooth(supplies, values, degree=SMOOTHING_DEGREE):
    supplies = np.asarray(supplies, dtype=float)
    if degree not in (2, 3):
        raise ExtractionError(f"smoothing in V is a quadratic or a cubic, not of degree {degree}")
    if supplies.size < degree + 1:
        raise ExtractionError(f"a polynomial of degree {degree} in V needs at least {degree + 1} supplies")
    return [float(c) for c in np.polyfit(supplies, np.asarray(values, dtype=float), degree)]


def evaluate(coefficients, supply):
    return float(np.polyval(coefficients, supply))


def sweep(context, supplies):
    nmos, pmos = netlists.device_models(context.flavour)
    names = ["nmos_fit", "nmos_sat", "nmos_high", "nmos_low", "pmos_fit", "pmos_sat", "pmos_high", "pmos_low"]
    points = [{"supply": round(supply, 6)} for supply in supplies]
    deck = simulate.render("iv.sp", header=context.header, nmos=nmos, pmos=pmos, points=points, steps=SWEEP_STEPS)
    # the sweep includes only the model card, so the cell netlist stays out of its cache key
    session = context.session(f"iv_{context.flavour}_{context.corner}", deck, {i: names for i in range(len(points))},
                              [context.inputs[0]])
    context.sessions([session])

    table = {"nmos": [], "pmos": []}
    for index, supply in enumerate(supplies):
        values = session.results[index]
        for device in table:
            table[device].append(extract_point(supply, values[f"{device}_fit"], values[f"{device}_sat"],
                                               values[f"{device}_high"], values[f"{device}_low"]))
    return table


class Devices:
    """smoothed per-fin device parameters of one flavour and corner"""

    def __init__(self, supplies, table, fins, degree=SMOOTHING_DEGREE):
        self.supplies = [float(v) for v in supplies]
        self.table = table
        self.fins = dict(fins)
        self.degree = degree
        # degree None keeps the per-supply values, which hold only at the sweep's own supplies
        self.coefficients = None if degree is None else {
            device: {name: smooth(self.supplies, [row[name] for row in rows], degree) for name in QUANTITIES}
            for device, rows in table.items()
        }

    def at(self, device, name, supply):
        if self.coefficients is not None:
            return evaluate(self.coefficients[device][name], supply)
        for index, value in enumerate(self.supplies):
            if abs(value - supply) < 1e-9:
                return self.table[device][index][name]
        raise ExtractionError(f"{supply:.6f} V is not a supply of the device sweep, where per-supply values hold")

    def width(self, device):
        return self.fins[device]
