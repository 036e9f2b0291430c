import subprocess

import numpy as np
import pytest
from conftest import kit_context

from obringdelay import extract, simulate


def line(supply, vta, k):
    vgs = np.linspace(supply / 2, supply, extract.SWEEP_STEPS // 2 + 1)
    return k * (vgs - vta)


def test_straight_line_gives_its_threshold_and_slope():
    point = extract.extract_point(0.7, line(0.7, 0.25, 1.0e-4), 3.5e-5, 3.0e-5, 2.0e-6)
    assert point["vta"] == pytest.approx(0.25, rel=1e-9, abs=0)
    assert point["k"] == pytest.approx(1.0e-4, rel=1e-9, abs=0)


def test_fit_takes_every_point_from_half_the_supply_to_the_supply():
    supply = 0.7
    vgs = np.linspace(supply / 2, supply, extract.SWEEP_STEPS // 2 + 1)
    # a V about the middle of the fit (0.525 V) with zero mean is orthogonal to 1 and Vgs, so the fit over every
    # point returns the base line, while the lower and upper halves alone have slopes of 0.8e-4 and 1.2e-4
    bend = np.abs(vgs - 0.75 * supply) - np.mean(np.abs(vgs - 0.75 * supply))
    point = extract.extract_point(supply, 1.0e-4 * (vgs - 0.25) + 2e-5 * bend, 3.5e-5, 3.0e-5, 2.0e-6)
    assert point["vta"] == pytest.approx(0.25, rel=1e-9, abs=0)
    assert point["k"] == pytest.approx(1.0e-4, rel=1e-9, abs=0)


def test_truncated_sweep_fails():
    with pytest.raises(extract.ExtractionError, match="expected 51"):
        extract.extract_point(0.7, line(0.7, 0.25, 1e-4)[:-3], 3.5e-5, 3.0e-5, 2.0e-6)


def test_falling_current_fails():
    with pytest.raises(extract.ExtractionError, match="does not rise"):
        extract.extract_point(0.7, line(0.7, 0.25, 1e-4)[::-1], 3.5e-5, 3.0e-5, 2.0e-6)


def test_quadratic_smoothing_passes_through_a_parabola():
    supplies = [0.63, 0.665, 0.7, 0.735, 0.77]
    values = [0.3 + 0.1 * v - 0.2 * v * v for v in supplies]
    coefficients = extract.smooth(supplies, values)
    assert extract.evaluate(coefficients, 0.6825) == pytest.approx(0.3 + 0.06825 - 0.2 * 0.6825**2, rel=1e-9, abs=0)


def test_smoothing_needs_three_supplies():
    with pytest.raises(extract.ExtractionError):
        extract.smooth([0.63, 0.7], [0.3, 0.31])
    with pytest.raises(extract.ExtractionError, match="at least 4"):
        extract.smooth([0.63, 0.665, 0.7], [0.3, 0.31, 0.32], 3)
    with pytest.raises(extract.ExtractionError, match="degree 4"):
        extract.smooth([0.63, 0.665, 0.7, 0.735, 0.77], [0.3, 0.31, 0.32, 0.33, 0.34], 4)


def cubic_vta(supply):
    # an SL ff-like threshold: 233.5 mV at 0.693 V falling to 190.4 mV at 0.847 V, with a cubic term
    x = supply - 0.77
    return 0.2195 - 0.2 * x - 1.5 * x * x - 8.0 * x ** 3


def test_cubic_smoothing_recovers_a_known_cubic_within_a_tenth_of_a_millivolt():
    supplies = [round(0.77 * factor, 6) for factor in (0.9, 0.925, 0.95, 0.975, 1.0, 1.025, 1.05, 1.075, 1.1)]
    rows = [{"vta": cubic_vta(v), "k": 1e-4, "idsat": 1e-5, "i_high": 1e-5, "i_low": 1e-6} for v in supplies]
    cubic = extract.Devices(supplies, {"nmos": rows, "pmos": rows}, {"nmos": 6, "pmos": 6}, degree=3)
    quadratic = extract.Devices(supplies, {"nmos": rows, "pmos": rows}, {"nmos": 6, "pmos": 6})
    off_grid = [0.70, 0.7315 + 0.01, 0.84]
    for supply in off_grid:
        assert abs(cubic.at("nmos", "vta", supply) - cubic_vta(supply)) < 1e-4
    # the quadratic misses the cubic term by more than a tenth of a millivolt somewhere
    assert max(abs(quadratic.at("nmos", "vta", v) - cubic_vta(v)) for v in supplies) > 1e-4


def test_smoothing_in_the_last_interval():
    supplies = [0.63, 0.665, 0.7, 0.735, 0.77]
    values = [1.0e-4 * (1 + 0.5 * (v - 0.7) - 2.0 * (v - 0.7) ** 2) for v in supplies]
    coefficients = extract.smooth(supplies, values)
    assert extract.evaluate(coefficients, 0.76) == pytest.approx(1.0e-4 * (1 + 0.03 - 2.0 * 0.0036), rel=1e-9, abs=0)


def op_current(folder, model, gate, drain):
    deck = folder / "op.sp"
    deck.write_text(
        "* single operating point of one fin\n"
        f".include {simulate.model_card('tt')}\n.temp 25\n"
        f"vd d 0 dc {drain}\nvg g 0 dc {gate}\nn1 d g 0 0 {model} l=20n nfin=1\n"
        ".control\nop\nlet current = abs(i(vd))\necho result point=0 current=$&current\n.endc\n.end\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {simulate.osdi_module()}\n")
    output = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, check=True).stdout
    line = next(line for line in output.splitlines() if line.startswith("result"))
    return float(line.split("current=")[1])


def test_sweep_currents_match_single_operating_points(tmp_path):
    supplies = [0.63, 0.7, 0.77]
    table = extract.sweep(kit_context(tmp_path), supplies)
    nominal = table["nmos"][1], table["pmos"][1]
    assert nominal[0]["idsat"] == pytest.approx(op_current(tmp_path, "nmos_rvt", 0.7, 0.7), rel=1e-3, abs=0)
    assert nominal[0]["i_high"] == pytest.approx(op_current(tmp_path, "nmos_rvt", 0.7, 0.35), rel=1e-3, abs=0)
    assert nominal[0]["i_low"] == pytest.approx(op_current(tmp_path, "nmos_rvt", 0.35, 0.7), rel=1e-3, abs=0)
    assert nominal[1]["idsat"] == pytest.approx(op_current(tmp_path, "pmos_rvt", -0.7, -0.7), rel=1e-3, abs=0)
    assert nominal[1]["i_high"] == pytest.approx(op_current(tmp_path, "pmos_rvt", -0.7, -0.35), rel=1e-3, abs=0)
    assert nominal[1]["i_low"] == pytest.approx(op_current(tmp_path, "pmos_rvt", -0.35, -0.7), rel=1e-3, abs=0)

    # straight line through eleven operating points of the fitted range, against the 51-point fit
    gates = [0.35 + 0.035 * step for step in range(11)]
    for model, row, sign in (("nmos_rvt", nominal[0], 1), ("pmos_rvt", nominal[1], -1)):
        currents = [op_current(tmp_path, model, sign * gate, sign * 0.7) for gate in gates]
        slope, intercept = np.polyfit(gates, currents, 1)
        assert row["k"] == pytest.approx(slope, rel=0.02, abs=0)
        assert row["vta"] == pytest.approx(-intercept / slope, rel=0.02, abs=0)


def test_per_supply_values_hold_only_at_the_sweep_supplies():
    supplies = [0.63, 0.665, 0.7]
    rows = [{"vta": 0.30 + index * 0.01, "k": 1e-4, "idsat": 1e-5, "i_high": 1e-5, "i_low": 1e-6}
            for index in range(3)]
    devices = extract.Devices(supplies, {"nmos": rows, "pmos": rows}, {"nmos": 6, "pmos": 6}, degree=None)
    assert [devices.at("nmos", "vta", v) for v in supplies] == [0.30, 0.31, 0.32]
    with pytest.raises(extract.ExtractionError, match="0.682500 V is not a supply of the device sweep"):
        devices.at("nmos", "vta", 0.6825)
