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


class SlDevices:
    """SL values at tt, the same at every supply"""

    values = {"nmos": {"vta": 0.2325, "k": 1.069e-4}, "pmos": {"vta": 0.2584, "k": 1.035e-4}}

    def at(self, device, name, supply):
        return self.values[device][name]

    def width(self, device):
        return 6


def test_triangle_chain_with_supply_dependent_load_hand_calculation():
    # x = (0.665 - 0.7) / 0.7 = -0.05, C_L(V) = 4.4 fF * (1 + 0.4 x - 0.6 x^2) = 4.3054 fF
    # r W_N W_P K_N K_P = 4.30174e-7, r V = 0.7182 V
    # t_DPD = 2 * 4.3054 fF * sqrt(0.2584 / (4.30174e-7 * (0.7182 - 0.2584))) = 9.842 ps
    # t_DPU = 2 * 4.3054 fF * sqrt(0.2325 / (4.30174e-7 * (0.7182 - 0.2325))) = 9.083 ps
    # D = 5 * (9.842 + 9.083) = 94.63 ps; x of the wrong sign gives 4.4814 fF and 98.49 ps
    model = fit.Triangle(1.08, 4.4e-15, 0.4, -0.6, 0.7)
    assert fit.triangle_prediction(SlDevices(), 0.665, 0.0, model) == pytest.approx(94.63e-12, rel=1e-3, abs=0)
    # an added load is not scaled with the supply
    loaded = fit.triangle_prediction(SlDevices(), 0.665, 1e-15, model)
    assert loaded == pytest.approx(94.63e-12 * (5.3054 / 4.3054), rel=1e-3, abs=0)


@pytest.mark.parametrize("gammas", [(0.0, 0.0), (0.3, -0.8), (-0.2, 1.5)])
def test_quadratic_fit_recovers_r_load_and_gammas(gammas):
    model = devices()
    truth = fit.Triangle(1.04, 4.0e-15, *gammas, 0.7)
    delays = {(v, load): fit.triangle_prediction(model, v, load, truth) for v in SUPPLIES for load in (0.0, 2e-15)}
    found, jitters = fit.fit_triangle(model, delays, 0.035, 0.7, "quadratic")
    assert found.r == pytest.approx(1.04, rel=1e-4, abs=0)
    assert found.c_load == pytest.approx(4.0e-15, rel=1e-4, abs=0)
    assert found.gamma_1 == pytest.approx(gammas[0], abs=1e-3)
    assert found.gamma_2 == pytest.approx(gammas[1], abs=1e-2)
    assert jitters == 8


def test_constant_fit_keeps_the_load_flat():
    model = devices()
    truth = fit.Triangle(1.04, 4.0e-15, 0.0, 0.0, 0.7)
    delays = {(v, load): fit.triangle_prediction(model, v, load, truth) for v in SUPPLIES for load in (0.0, 2e-15)}
    found, _ = fit.fit_triangle(model, delays, 0.035, 0.7, "constant")
    assert (found.gamma_1, found.gamma_2) == (0.0, 0.0)
    assert found.r == pytest.approx(1.04, rel=1e-5, abs=0)
    assert found.c_load == pytest.approx(4.0e-15, rel=1e-5, abs=0)


def test_weight_fit_recovers_k():
    model = devices()
    delays = {(v, load): fit.weighted_prediction(model, v, load, 1.2, 4.7e-15)
              for v in SUPPLIES for load in (0.0, 2e-15)}
    assert fit.fit_weight(model, delays, 4.7e-15) == pytest.approx(1.2, rel=1e-9, abs=0)


def test_jitter_pairs_need_exactly_one_step():
    assert fit.jitter_pairs([0.63, 0.665, 0.7], 0.035) == [(0.665, 0.63), (0.7, 0.665)]
    assert fit.jitter_pairs([0.63, 0.67], 0.035) == []


def test_triangle_fit_needs_enough_training_points():
    with pytest.raises(fit.FitError):
        fit.fit_triangle(devices(), {(0.7, 0.0): 1.3e-10}, 0.035, 0.7, "constant")
    two = {(0.7, 0.0): 1.3e-10, (0.735, 0.0): 1.2e-10}
    with pytest.raises(fit.FitError):
        fit.fit_triangle(devices(), two, 0.035, 0.7, "quadratic")


def test_unknown_form_fails():
    with pytest.raises(fit.FitError, match="linear"):
        fit.fit_triangle(devices(), {(0.7, 0.0): 1.3e-10}, 0.035, 0.7, "linear")
