import os

import pytest

from obringdelay import chain, conditions, extract, flow, netlists, simulate


def run(first, inner):
    return chain.ChainRun(0.7, 0.0, 1.36e-10, 1.36e-10, 1.36e-10, first, inner, 2.7e-11, 2.7e-11, 4.7e-15)


def test_stage_agreement_just_past_one_percent_fails_both_ways():
    chain.check_stages(run(13.6e-12 * 1.0099, 13.6e-12), "case")
    chain.check_stages(run(13.6e-12 * 0.9901, 13.6e-12), "case")
    with pytest.raises(chain.ChainError, match="differ by 1.01%"):
        chain.check_stages(run(13.6e-12 * 1.0101, 13.6e-12), "case")
    with pytest.raises(chain.ChainError, match="differ by 1.01%"):
        chain.check_stages(run(13.6e-12 * 0.9899, 13.6e-12), "case")


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")
    found = conditions.read_conditions("R", "tt")
    supplies = [round(found.supply * factor, 6) for factor in flow.SWEEP_FACTORS]
    table = extract.sweep("R", "tt", supplies, found, str(folder), None)
    netlist = os.path.abspath(netlists.write_cell("INVx2", "R", str(folder / "netlists")))
    devices = extract.Devices(supplies, table, {"nmos": 6, "pmos": 6})
    card = simulate.model_card("tt")
    header = f".include {card}\n.temp {found.temperature:g}"
    upper, load = flow.REPEAT_PAIR
    targets = [(round(found.supply * upper, 6), load), (round(found.supply * (upper - flow.JITTER_STEP), 6), load)]
    runs = {}
    for name, accuracy in (("nominal", chain.NOMINAL), ("fine", chain.FINE)):
        runs[name] = chain.run_chain(name, header, netlist, [card, netlist], "INVx2_ASAP7_75t_R", devices, found,
                                     targets, str(folder), None, None, accuracy=accuracy)
    return runs


def test_first_and_inner_stage_agree(pair):
    for run_ in pair["nominal"]:
        assert abs(run_.stage_first - run_.stage_inner) / run_.stage_inner < chain.STAGE_AGREEMENT


def test_jitter_pair_is_repeatable_at_tighter_accuracy(pair):
    nominal = pair["nominal"][1].delay - pair["nominal"][0].delay
    fine = pair["fine"][1].delay - pair["fine"][0].delay
    assert nominal > 2e-12
    assert abs(fine - nominal) < flow.REPEAT_LIMIT


def test_measured_load_is_near_the_added_capacitance(pair):
    # the added 2 fF is counted once in the measured stage load, which is several fF with three inputs
    capacitance = pair["nominal"][0].load_capacitance
    assert 4e-15 < capacitance < 10e-15
