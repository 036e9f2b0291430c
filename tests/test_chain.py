import pytest
from conftest import Thresholds, fake_context, kit_context

from obringdelay import chain, extract, flow, ring


def run(first, inner):
    return chain.ChainRun(0.7, 0.0, 1.36e-10, 1.36e-10, 1.36e-10, first, inner, 1.4e-11, 1.3e-11, 1.4e-11, 1.3e-11,
                          4.7e-15, 1.4e-11)


def test_stage_agreement_just_past_one_percent_fails_both_ways():
    chain.check_stages(run(13.6e-12 * 1.0099, 13.6e-12), "case")
    chain.check_stages(run(13.6e-12 * 0.9901, 13.6e-12), "case")
    with pytest.raises(chain.ChainError, match="differ by 1.01%"):
        chain.check_stages(run(13.6e-12 * 1.0101, 13.6e-12), "case")
    with pytest.raises(chain.ChainError, match="differ by 1.01%"):
        chain.check_stages(run(13.6e-12 * 0.9899, 13.6e-12), "case")


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    variant = kit_context(tmp_path_factory.mktemp("chain"))
    supplies = [round(variant.conditions.supply * factor, 6) for factor in flow.SWEEP_FACTORS]
    devices = extract.Devices(supplies, extract.sweep(variant, supplies), {"nmos": 6, "pmos": 6})
    upper, load = flow.REPEAT_PAIR
    nominal = variant.conditions.supply
    targets = [(round(nominal * upper, 6), load), (round(nominal * (upper - flow.JITTER_STEP), 6), load)]
    runs = {}
    for name, accuracy, points in (("nominal", chain.NOMINAL, targets + [(targets[0][0], 0.0)]),
                                   ("fine", chain.FINE, targets)):
        runs[name] = chain.run_chain(variant, devices, points, name, accuracy=accuracy)
    return runs


def test_first_and_inner_stage_agree(pair):
    for run_ in pair["nominal"]:
        assert abs(run_.stage_first - run_.stage_inner) / run_.stage_inner < chain.STAGE_AGREEMENT


def test_jitter_pair_is_repeatable_at_tighter_accuracy(pair):
    nominal = pair["nominal"][1].delay - pair["nominal"][0].delay
    fine = pair["fine"][1].delay - pair["fine"][0].delay
    assert nominal > 2e-12
    assert abs(fine - nominal) < flow.REPEAT_LIMIT


def test_measured_load_grows_by_the_added_capacitance(pair):
    loaded, _, bare = pair["nominal"]
    assert loaded.load_capacitance - bare.load_capacitance == pytest.approx(2e-15, rel=0.05, abs=0)


def test_chain_delay_is_ten_inner_stages(pair):
    for run_ in pair["nominal"]:
        assert run_.delay / 10 == pytest.approx(run_.stage_inner, rel=0.01, abs=0)


def test_pair_sum_at_the_delay_threshold_is_two_stages_of_the_rising_edge(pair):
    for run_ in pair["nominal"]:
        assert run_.sum_level == pytest.approx(run_.delay_rise / 5, rel=0.01, abs=0)


@pytest.mark.xfail(strict=True, reason="listed miss: at R tt with 2 fF the two 50% stage delays differ by 0.2%, "
                   "so a swap of t_DPD and t_DPU cannot be told at these points")
def test_threshold_study_parts_match_the_first_stage(pair):
    # stage 1 is measured apart from the study's stages 5 and 6, and pull-down and pull-up differ by more than 2%
    for run_ in pair["nominal"]:
        first_pull_up = 2 * run_.stage_first - run_.first_pull_down
        assert run_.pull_down_level == pytest.approx(run_.first_pull_down, rel=0.01, abs=0)
        assert run_.pull_up_level == pytest.approx(first_pull_up, rel=0.01, abs=0)
        assert abs(run_.pull_down_level - run_.pull_up_level) > 0.02 * run_.pull_up_level


def test_threshold_study_parts_tell_pull_down_from_pull_up_at_sl(tmp_path_factory):
    variant = kit_context(tmp_path_factory.mktemp("chain_sl"), "SL", "tt")
    nominal = variant.conditions.supply
    supplies = [round(nominal * factor, 6) for factor in flow.SWEEP_FACTORS]
    devices = extract.Devices(supplies, extract.sweep(variant, supplies), {"nmos": 6, "pmos": 6})
    run_ = chain.run_chain(variant, devices, [(nominal, 0.0)], "sl")[0]
    first_pull_up = 2 * run_.stage_first - run_.first_pull_down
    assert run_.pull_down_level == pytest.approx(run_.first_pull_down, rel=0.01, abs=0)
    assert run_.pull_up_level == pytest.approx(first_pull_up, rel=0.01, abs=0)
    assert abs(run_.pull_down_level - run_.pull_up_level) > 0.05 * run_.pull_up_level


class FakeSessions:
    """stands in for ngspice: each call returns the settle time of the next entry"""

    def __init__(self, settles):
        self.settles = list(settles)
        self.calls = 0

    def __call__(self, sessions, run_root, cache_folder=None, jobs=None, label=""):
        settle = self.settles[self.calls]
        self.calls += 1
        for session in sessions:
            session.results = {point: {"delay_rise": 1.0e-10, "delay_fall": 1.0e-10, "stage_first": 1.0e-11,
                                       "stage_inner": 1.0e-11, "pull_down_vta": 1e-11, "pull_up_vta": 1e-11,
                                       "pull_down_level": 1e-11, "pull_up_level": 1e-11,
                                       "load_charge": 3e-15, "settle": settle(session, point),
                                       "first_pull_down": 1e-11}
                               for point in session.expected}
        return sessions


class FlatDevices:
    def at(self, device, name, supply):
        return {"vta": 0.3, "i_high": 3e-5, "i_low": 2e-6}[name]

    def width(self, device):
        return 6


def second_edge(session):
    return float(session.deck.split("tsecond=")[1].split()[0])


def run_with(monkeypatch, settles):
    fake = FakeSessions(settles)
    monkeypatch.setattr(chain.simulate, "run_sessions", fake)
    monkeypatch.setattr(chain.simulate, "osdi_module", lambda: "module.osdi")
    runs = chain.run_chain(fake_context(), FlatDevices(), [(0.7, 0.0)], "fake")
    return fake, runs


def test_settled_chain_is_taken_at_once(monkeypatch):
    fake, runs = run_with(monkeypatch, [lambda session, point: second_edge(session) - 2.1e-11])
    assert fake.calls == 1 and runs[0].delay == 1.0e-10


def test_window_doubles_just_past_the_settle_limit(monkeypatch):
    fake, runs = run_with(monkeypatch, [lambda session, point: second_edge(session) - 1.9e-11,
                                        lambda session, point: second_edge(session) - 2.1e-11])
    assert fake.calls == 2 and len(runs) == 1


def test_chain_that_never_settles_fails(monkeypatch):
    with pytest.raises(chain.ChainError, match="had not settled"):
        run_with(monkeypatch, [lambda session, point: second_edge(session)] * (chain.DOUBLINGS + 1))


def test_unequal_input_and_output_thresholds_fail():
    thresholds = Thresholds()
    thresholds.input_threshold_rise = 0.4
    with pytest.raises(chain.ChainError, match="thresholds must be equal"):
        chain.levels(thresholds)


def test_five_stage_ring_period_equals_the_ten_stage_chain_delay(pair, tmp_path_factory):
    # P = 5 (t_DPD + t_DPU) and D = (10/2)(t_DPD + t_DPU), so a second simulation of the same stage pair
    variant = kit_context(tmp_path_factory.mktemp("ring"))
    bare = pair["nominal"][2]
    target = (bare.supply, bare.load)
    runs = ring.run_ring(variant, [target], {target: bare.delay}, stages=5)
    assert runs[0].period == pytest.approx(bare.delay, rel=0.005, abs=0)


class WaveSessions(FakeSessions):
    """a settled chain whose n5 falls through each level at 100 + 10 x level ps in the first window and rises through
    it at 300 + 20 x level ps in the second"""

    def __init__(self, levels):
        super().__init__([lambda session, point: 0.0])
        self.levels = levels
        self.decks = []

    def __call__(self, sessions, run_root, cache_folder=None, jobs=None, label=""):
        super().__call__(sessions, run_root, cache_folder, jobs, label)
        for session in sessions:
            self.decks.append(session.deck)
            for values in session.results.values():
                for index, level in enumerate(self.levels):
                    values[f"wave_fall_{index}"] = (100 + 10 * level) * 1e-12
                    values[f"wave_rise_{index}"] = (300 + 20 * level) * 1e-12
        return sessions


def test_driver_waveform_measures_n5_and_averages_its_edges(monkeypatch):
    levels = (0.05, 0.1, 0.5, 0.9, 0.95)
    fake = WaveSessions(levels)
    monkeypatch.setattr(chain.simulate, "run_sessions", fake)
    waveform = chain.driver_waveform(fake_context(), FlatDevices(), levels)
    # both edges are straight: 10 and 20 ps a level, each 1.25 of its 10 to 90% time from 0 to 1
    assert waveform.levels == (0.0, *levels, 1.0)
    assert waveform.times == pytest.approx([level * 1.25 for level in waveform.levels], rel=1e-9)
    deck = fake.decks[0]
    # the falling edge is timed at 1 - level of the supply in the first window, the rising one at level
    assert "meas tran wave_fall_0 when v(n5)=0.665 fall=last to=" in deck
    assert "meas tran wave_rise_4 when v(n5)=0.665 rise=last from=" in deck


def test_chain_deck_without_waveform_levels_holds_no_waveform_measures(monkeypatch):
    fake, _ = run_with(monkeypatch, [lambda session, point: second_edge(session) - 2.1e-11])
    decks = []
    monkeypatch.setattr(chain.simulate, "run_sessions", lambda sessions, *args, **kwargs: decks.extend(
        session.deck for session in sessions) or fake(sessions, None))
    fake.settles.append(lambda session, point: second_edge(session) - 2.1e-11)
    chain.run_chain(fake_context(), FlatDevices(), [(0.7, 0.0)], "fake")
    assert decks and "wave_" not in decks[0]


def test_driver_waveform_with_a_missing_crossing_fails(monkeypatch):
    levels = (0.05, 0.1, 0.5, 0.9, 0.95)
    fake = WaveSessions(levels)

    def missing(sessions, *args, **kwargs):
        fake(sessions, *args, **kwargs)
        for session in sessions:
            for values in session.results.values():
                del values["wave_rise_2"]
        return sessions

    monkeypatch.setattr(chain.simulate, "run_sessions", missing)
    with pytest.raises(KeyError, match="wave_rise_2"):
        chain.driver_waveform(fake_context(), FlatDevices(), levels)
