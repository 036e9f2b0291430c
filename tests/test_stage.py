import math

import pytest

from obringdelay import stage

# SL at tt, nominal supply: V_TAN and V_TAP differ by 26 mV
SL = {"supply": 0.7, "r": 1.08, "vtan": 0.2325, "vtap": 0.2584, "kn": 1.069e-4, "kp": 1.035e-4, "wn": 6, "wp": 6}
LOAD = 4.4e-15


def sl_delays(**changes):
    values = {**SL, **changes}
    return stage.triangle_delays(LOAD, values["supply"], values["r"], values["vtan"], values["vtap"],
                                 values["kn"], values["kp"], values["wn"], values["wp"])


def test_pull_down_delay_sl_hand_calculation():
    # r W_N W_P K_N K_P = 1.08 * 6 * 6 * 1.069e-4 * 1.035e-4 = 4.3017e-7
    # t_DPD = 2 * 4.4 fF * sqrt(0.2584 / (4.3017e-7 * (0.756 - 0.2584))) = 9.669 ps
    pull_down, _ = sl_delays()
    assert pull_down == pytest.approx(9.669e-12, rel=1e-3, abs=0)


def test_pull_up_delay_sl_hand_calculation():
    # t_DPU = 2 * 4.4 fF * sqrt(0.2325 / (4.3017e-7 * (0.756 - 0.2325))) = 8.942 ps
    _, pull_up = sl_delays()
    assert pull_up == pytest.approx(8.942e-12, rel=1e-3, abs=0)


def test_chain_delay_is_half_the_stages_times_the_pair():
    chain = stage.triangle_chain(LOAD, SL["supply"], SL["r"], SL["vtan"], SL["vtap"], SL["kn"], SL["kp"],
                                 SL["wn"], SL["wp"])
    assert chain == pytest.approx(5 * (9.669e-12 + 8.942e-12), rel=1e-3, abs=0)


def test_no_triangle_solution_at_threshold():
    with pytest.raises(stage.ModelError, match="V_TAP"):
        sl_delays(r=SL["vtap"] / SL["supply"])
    with pytest.raises(stage.ModelError, match="V_TAN"):
        sl_delays(r=SL["vtan"] / SL["supply"], vtap=0.2)
    pull_down, _ = sl_delays(r=SL["vtap"] / SL["supply"] * 1.001)
    assert math.isfinite(pull_down) and pull_down > 0


def test_effective_current_stage_delay_six_fins():
    # I_eff,N = (31.9 + 2.1) / 2 = 17.0 uA a fin, 102 uA for 6 fins: t_D = 4.7 fF * 0.7 V / (2 * 102 uA) = 16.127 ps
    # I_eff,P = (25.2 + 2.0) / 2 = 13.6 uA a fin, 81.6 uA for 6 fins: t_D = 20.159 ps
    chain = stage.effective_current_chain(4.7e-15, 0.7, 6 * 31.9e-6, 6 * 2.1e-6, 6 * 25.2e-6, 6 * 2.0e-6)
    assert chain == pytest.approx(5 * (16.127e-12 + 20.159e-12), rel=1e-3, abs=0)


def test_weighted_idsat_stage_delay():
    # t_PD = 4.7 fF * 0.7 V * (1 / (6 * 35.87 uA) + 1 / (6 * 31.86 uA)) / (2 * 1.16) = 14.007 ps
    chain = stage.weighted_idsat_chain(4.7e-15, 0.7, 1.16, 6 * 35.87e-6, 6 * 31.86e-6)
    assert chain == pytest.approx(10 * 14.007e-12, rel=1e-3, abs=0)


def test_error_ratio_takes_each_point_over_its_own_allowance():
    # A: 15 ps off 400 ps, allowance 20 ps; B: 10 ps off 180 ps, allowance 9 ps
    predicted = [415e-12, 190e-12]
    measured = [400e-12, 180e-12]
    assert stage.error_ratio(predicted, measured) == pytest.approx(10 / 9)
    assert stage.error_ratio(predicted[::-1], measured[::-1]) == pytest.approx(10 / 9)


def test_error_ratio_just_past_one():
    assert stage.error_ratio([105.1e-12], [100e-12]) > 1
    assert stage.error_ratio([104.9e-12], [100e-12]) < 1
    assert stage.error_ratio([12.01e-12], [10e-12]) > 1
    assert stage.error_ratio([11.99e-12], [10e-12]) < 1


def test_error_ratio_rejects_bad_input():
    with pytest.raises(stage.ModelError):
        stage.error_ratio([], [])
    with pytest.raises(stage.ModelError):
        stage.error_ratio([1e-12], [1e-12, 2e-12])
    with pytest.raises(stage.ModelError):
        stage.error_ratio([float("nan")], [1e-12])


def test_ring_period_sl_hand_calculation():
    # P = 11 * (9.669 ps + 8.942 ps) = 204.72 ps, f = 4.885 GHz
    period = stage.ring_period(*sl_delays(), 11)
    assert period == pytest.approx(204.72e-12, rel=1e-3, abs=0)
    assert 1 / period == pytest.approx(4.885e9, rel=1e-3, abs=0)


@pytest.mark.parametrize("stages", [3, 1, 10, 12, 0])
def test_ring_of_too_few_or_even_stages_fails(stages):
    with pytest.raises(stage.ModelError, match="odd number of stages"):
        stage.ring_period(9.669e-12, 8.942e-12, stages)


def test_ring_of_five_stages_is_accepted():
    assert stage.ring_period(9.669e-12, 8.942e-12, 5) == pytest.approx(5 * 18.611e-12, rel=1e-9, abs=0)


def test_supply_dependent_load_below_nominal():
    # x = (0.63 - 0.7) / 0.7 = -0.1: C_L(V) = 4 fF * (1 - 0.5 * 0.1 + 2 * 0.01) = 3.88 fF (4.28 fF with x of the wrong sign)
    assert stage.in_supply(4e-15, 0.5, 2.0, 0.63, 0.7) == pytest.approx(3.88e-15, rel=1e-9, abs=0)


def test_worst_relative_error_in_both_orders():
    # 1 ps off 10 ps is 10%, 3 ps off 100 ps is 3%: the relative figure takes the first, the ratio the second
    predicted, measured = [11e-12, 103e-12], [10e-12, 100e-12]
    assert stage.worst_relative_error_pct(predicted, measured) == pytest.approx(10.0)
    assert stage.worst_relative_error_pct(predicted[::-1], measured[::-1]) == pytest.approx(10.0)
    assert stage.error_ratio(predicted, measured) == pytest.approx(3 / 5)


def test_worst_relative_error_rejects_bad_input():
    with pytest.raises(stage.ModelError):
        stage.worst_relative_error_pct([], [])
    with pytest.raises(stage.ModelError):
        stage.worst_relative_error_pct([1e-12], [0.0])
    with pytest.raises(stage.ModelError):
        stage.worst_relative_error_pct([float("inf")], [1e-12])
