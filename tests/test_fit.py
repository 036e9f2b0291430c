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


def test_r_terms_hand_calculation():
    # x = -0.05, r(V) = 1.08 * (1 - 0.1 * 0.05 + 2.0 * 0.0025) = 1.08 exactly, so D is that of the test above
    # at 0.7 V (x = 0): r = 1.08, C_L = 4.4 fF, r V = 0.756 V, product 4.30174e-7
    # t_DPD = 2 * 4.4 fF * sqrt(0.2584 / (4.30174e-7 * 0.4976)) = 9.6687 ps, t_DPU = 2 * 4.4 fF *
    # sqrt(0.2325 / (4.30174e-7 * 0.5235)) = 8.9416 ps, D = 93.051 ps
    model = fit.Triangle(1.08, 4.4e-15, 0.4, -0.6, 0.7, rho_1=0.1, rho_2=2.0)
    assert model.ratio(0.665) == pytest.approx(1.08, rel=1e-12, abs=0)
    assert model.ratio(0.735) == pytest.approx(1.08 * (1 + 0.005 + 0.005), rel=1e-12, abs=0)
    upper = fit.triangle_prediction(SlDevices(), 0.7, 0.0, model)
    lower = fit.triangle_prediction(SlDevices(), 0.665, 0.0, model)
    assert upper == pytest.approx(93.051e-12, rel=1e-3, abs=0)
    assert lower == pytest.approx(94.63e-12, rel=1e-3, abs=0)


def test_jitter_of_two_model_delays_one_step_apart_hand_calculation():
    # J(0.7 V) = D(0.665 V) - D(0.7 V) = 94.627 - 93.051 = 1.576 ps from the two hand calculations above;
    # the step taken upward would give D(0.735 V) - D(0.7 V) = 90.336 - 93.051 = -2.715 ps
    model = fit.Triangle(1.08, 4.4e-15, 0.4, -0.6, 0.7, rho_1=0.1, rho_2=2.0)
    [(upper, lower)] = fit.jitter_pairs([0.665, 0.7], 0.035)
    jitter = fit.triangle_prediction(SlDevices(), lower, 0.0, model) - fit.triangle_prediction(SlDevices(), upper,
                                                                                               0.0, model)
    assert jitter == pytest.approx(1.576e-12, rel=0.01, abs=0)


TRUTHS = [(0.0, 0.0, 0.0, 0.0), (0.1, -1.0, 0.3, -0.8), (-0.07, 0.4, -0.2, 1.5)]


@pytest.mark.parametrize("terms", TRUTHS)
def test_chosen_fit_recovers_r_terms_load_and_gammas(terms):
    model = devices()
    rho_1, rho_2, gamma_1, gamma_2 = terms
    truth = fit.Triangle(1.04, 4.0e-15, gamma_1, gamma_2, 0.7, rho_1, rho_2)
    delays = {(v, load): fit.triangle_prediction(model, v, load, truth) for v in SUPPLIES for load in (0.0, 2e-15)}
    found, jitters = fit.fit_triangle(model, delays, 0.035, 0.7, fit.CHOSEN)
    assert found.r == pytest.approx(1.04, rel=1e-4, abs=0)
    assert found.c_load == pytest.approx(4.0e-15, rel=1e-4, abs=0)
    assert (found.rho_1, found.rho_2) == pytest.approx((rho_1, rho_2), abs=1e-2)
    assert (found.gamma_1, found.gamma_2) == pytest.approx((gamma_1, gamma_2), abs=1e-2)
    assert jitters == 8


@pytest.mark.parametrize("gammas", [(0.0, 0.0), (0.3, -0.8), (-0.2, 1.5)])
def test_quadratic_load_fit_with_constant_r_recovers_gammas(gammas):
    model = devices()
    truth = fit.Triangle(1.04, 4.0e-15, *gammas, 0.7)
    delays = {(v, load): fit.triangle_prediction(model, v, load, truth) for v in SUPPLIES for load in (0.0, 2e-15)}
    found, _ = fit.fit_triangle(model, delays, 0.035, 0.7, fit.Form(0, "quadratic"))
    assert found.r == pytest.approx(1.04, rel=1e-4, abs=0)
    assert (found.rho_1, found.rho_2) == (0.0, 0.0)
    assert found.gamma_1 == pytest.approx(gammas[0], abs=1e-3)
    assert found.gamma_2 == pytest.approx(gammas[1], abs=1e-2)


def test_constant_fit_keeps_the_load_flat():
    model = devices()
    truth = fit.Triangle(1.04, 4.0e-15, 0.0, 0.0, 0.7)
    delays = {(v, load): fit.triangle_prediction(model, v, load, truth) for v in SUPPLIES for load in (0.0, 2e-15)}
    found, _ = fit.fit_triangle(model, delays, 0.035, 0.7, fit.PAPER)
    assert (found.gamma_1, found.gamma_2, found.rho_1, found.rho_2) == (0.0, 0.0, 0.0, 0.0)
    assert found.r == pytest.approx(1.04, rel=1e-5, abs=0)
    assert found.c_load == pytest.approx(4.0e-15, rel=1e-5, abs=0)


def test_measured_shape_hand_calculation():
    # C_L,meas = 4.0 fF (1 + 0.2 x + 0.5 x^2) at x = -0.1, 0 and 0.1: 3.925, 4.0 and 4.1 fF
    measured = {0.63: 3.92e-15, 0.7: 4.0e-15, 0.77: 4.1e-15}
    assert fit.measured_shape(measured, 0.7) == pytest.approx((0.225, 0.25), rel=1e-9, abs=0)
    # two supplies give a line
    assert fit.measured_shape({0.63: 3.9e-15, 0.7: 4.0e-15}, 0.7) == pytest.approx((0.25, 0.0), rel=1e-9, abs=0)
    with pytest.raises(fit.FitError, match="two supplies"):
        fit.measured_shape({0.7: 4.0e-15}, 0.7)


def test_measured_form_takes_the_measured_shape():
    model = devices()
    truth = fit.Triangle(1.04, 4.0e-15, 0.225, 0.25, 0.7)
    delays = {(v, load): fit.triangle_prediction(model, v, load, truth) for v in SUPPLIES for load in (0.0, 2e-15)}
    measured = {0.63: 3.92e-15, 0.7: 4.0e-15, 0.77: 4.1e-15}
    found, _ = fit.fit_triangle(model, delays, 0.035, 0.7, fit.Form(0, "measured"), measured)
    assert (found.gamma_1, found.gamma_2) == pytest.approx((0.225, 0.25), rel=1e-9, abs=0)
    assert found.c_load == pytest.approx(4.0e-15, rel=1e-4, abs=0)
    with pytest.raises(fit.FitError, match="two supplies"):
        fit.fit_triangle(model, delays, 0.035, 0.7, fit.Form(0, "measured"))


def test_relative_weights_fit_exact_data_alike():
    model = devices()
    truth = fit.Triangle(1.04, 4.0e-15, 0.3, -0.8, 0.7, 0.1, -1.0)
    delays = {(v, load): fit.triangle_prediction(model, v, load, truth) for v in SUPPLIES for load in (0.0, 2e-15)}
    found, _ = fit.fit_triangle(model, delays, 0.035, 0.7, fit.Form(2, "quadratic", "relative"))
    assert found.r == pytest.approx(1.04, rel=1e-4, abs=0)


def test_supply_folds_never_hand_the_left_out_supply_to_the_fit():
    delays = {(v, load): 1e-10 - v * 1e-11 + load for v in (0.63, 0.665, 0.7) for load in (0.0, 2e-15)}
    folds = list(fit.supply_folds(delays))
    assert [out for out, _, _ in folds] == [0.63, 0.665, 0.7]
    for out, kept, held in folds:
        assert all(supply != out for supply, _ in kept)
        assert set(held) == {(out, 0.0), (out, 2e-15)}
        assert len(kept) + len(held) == len(delays)
    with pytest.raises(fit.FitError, match="three training supplies"):
        list(fit.supply_folds({key: value for key, value in delays.items() if key[0] != 0.7}))


def test_leave_one_supply_out_fits_without_the_left_out_supply(monkeypatch):
    model = devices()
    truth = fit.Triangle(1.04, 4.0e-15, 0.3, -0.8, 0.7)
    delays = {(v, load): fit.triangle_prediction(model, v, load, truth) for v in SUPPLIES for load in (0.0, 2e-15)}
    measured = {v: 4.0e-15 * (1 + 0.2 * (v - 0.7) / 0.7) for v in SUPPLIES}
    seen = []
    real = fit.fit_triangle

    def recording(devices_, kept, step, nominal, form, shape):
        seen.append(({supply for supply, _ in kept}, set(shape)))
        return real(devices_, kept, step, nominal, form, shape)

    monkeypatch.setattr(fit, "fit_triangle", recording)
    folds = fit.leave_one_supply_out(model, delays, 0.035, 0.7, fit.Form(0, "measured"), measured)
    assert [fold["supply"] for fold in folds] == SUPPLIES
    assert [fold["inner"] for fold in folds] == [False, True, True, True, False]
    for fold, (supplies, shape) in zip(folds, seen):
        assert fold["supply"] not in supplies and fold["supply"] not in shape
        assert len(supplies) == 4 and len(shape) == 4


def test_leave_one_supply_out_predicts_exact_data_exactly():
    model = devices()
    truth = fit.Triangle(1.04, 4.0e-15, 0.3, -0.8, 0.7, 0.1, -1.0)
    delays = {(v, load): fit.triangle_prediction(model, v, load, truth) for v in SUPPLIES for load in (0.0, 2e-15)}
    folds = fit.leave_one_supply_out(model, delays, 0.035, 0.7, fit.CHOSEN)
    assert max(fold["jitter_relative_pct"] for fold in folds) < 0.1
    # the constant form cannot follow a load that depends on supply
    constant = fit.leave_one_supply_out(model, delays, 0.035, 0.7, fit.PAPER)
    assert max(fold["jitter_relative_pct"] for fold in constant) > 1.0


@pytest.mark.parametrize("order", [1, -1])
def test_fold_worst_takes_the_largest_of_its_kind(order):
    folds = [{"supply": 0.63, "inner": False, "delay_ratio": 0.9, "jitter_ratio": 0.9, "jitter_relative_pct": 9.0},
             {"supply": 0.665, "inner": True, "delay_ratio": 0.1, "jitter_ratio": 0.3, "jitter_relative_pct": 2.0},
             {"supply": 0.7, "inner": True, "delay_ratio": 0.2, "jitter_ratio": 0.2, "jitter_relative_pct": 3.0}][::order]
    assert fit.fold_worst(folds, True) == {"delay_ratio": 0.2, "jitter_ratio": 0.3, "jitter_relative_pct": 3.0}
    assert fit.fold_worst(folds, False)["jitter_relative_pct"] == 9.0
    with pytest.raises(fit.FitError, match="no end fold"):
        fit.fold_worst([fold for fold in folds if fold["inner"]], False)


@pytest.mark.parametrize("order", [1, -1])
def test_least_worst_picks_the_least_largest_figure(order):
    scores = dict(list({"a": [1.0, 4.1], "b": [3.0, 4.0]}.items())[::order])
    assert fit.least_worst(scores) == "b"
    with pytest.raises(fit.FitError):
        fit.least_worst({})
    with pytest.raises(fit.FitError):
        fit.least_worst({"a": []})


def test_form_names_its_terms_and_refuses_unknown_ones():
    assert fit.CHOSEN.free == ("r", "c_load", "rho_1", "rho_2", "gamma_1", "gamma_2")
    assert fit.PAPER.free == ("r", "c_load")
    assert fit.CHOSEN.label == "r quadratic in V, C_L quadratic in V, allowance weights"
    with pytest.raises(fit.FitError, match="the load is one of"):
        fit.Form(0, "cubic")
    with pytest.raises(fit.FitError):
        fit.Form(3, "constant")
    with pytest.raises(fit.FitError):
        fit.Form(0, "constant", "equal")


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
        fit.fit_triangle(devices(), {(0.7, 0.0): 1.3e-10}, 0.035, 0.7, fit.PAPER)
    two = {(0.7, 0.0): 1.3e-10, (0.735, 0.0): 1.2e-10}
    with pytest.raises(fit.FitError):
        fit.fit_triangle(devices(), two, 0.035, 0.7, fit.Form(0, "quadratic"))


def test_unknown_form_fails():
    with pytest.raises(fit.FitError, match="not a Form"):
        fit.fit_triangle(devices(), {(0.7, 0.0): 1.3e-10}, 0.035, 0.7, "linear")
