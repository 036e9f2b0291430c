import pytest

from obringdelay import extract, fit

SUPPLIES = [0.63, 0.665, 0.7, 0.735, 0.77]


def devices():
    rows = {
        "nmos": [{"vta": 0.22 + 0.02 * v, "k": 1.0e-4 * v / 0.7, "idsat": 3.6e-5 * v / 0.7,
                  "i_high": 3.2e-5 * v / 0.7, "i_low": 2.1e-6 * v / 0.7} for v in SUPPLIES],
        "pmos": [{"vta": 0.25 + 0.01 * v, "k": 0.9e-4 * v / 0.7, "idsat": 3.2e-5 * v / 0.7,
                  "i_high": 2.5e-5 * v / 0.7, "i_low": 2.0e-6 * v / 0.7} for v in SUPPLIES],
    }
    return extract.Devices(SUPPLIES, rows, {"nmos": 6, "pmos": 6})


def test_triangle_fit_recovers_r_and_load():
    model = devices()
    delays = {(v, load): fit.triangle_prediction(model, v, load, 1.04, 4.0e-15)
              for v in SUPPLIES for load in (0.0, 2e-15)}
    found = fit.fit_triangle(model, delays, 0.035)
    assert found["r"] == pytest.approx(1.04, rel=1e-5, abs=0)
    assert found["c_load"] == pytest.approx(4.0e-15, rel=1e-5, abs=0)
    assert found["jitter_points"] == 8


def test_weight_fit_recovers_k():
    model = devices()
    delays = {(v, load): fit.weighted_prediction(model, v, load, 1.2, 4.7e-15)
              for v in SUPPLIES for load in (0.0, 2e-15)}
    assert fit.fit_weight(model, delays, 4.7e-15) == pytest.approx(1.2, rel=1e-9, abs=0)


def test_jitter_pairs_need_exactly_one_step():
    assert fit.jitter_pairs([0.63, 0.665, 0.7], 0.035) == [(0.665, 0.63), (0.7, 0.665)]
    assert fit.jitter_pairs([0.63, 0.67], 0.035) == []


def test_triangle_fit_needs_two_delays():
    with pytest.raises(fit.FitError):
        fit.fit_triangle(devices(), {(0.7, 0.0): 1.3e-10}, 0.035)
