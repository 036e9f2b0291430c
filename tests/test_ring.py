import hashlib
import re

import pytest
from conftest import fake_context

from obringdelay import ring, stage


class FakeRings:
    """stands in for ngspice: each call gives the crossings of the next entry, or zero where the window was short"""

    def __init__(self, crossings):
        self.crossings = list(crossings)
        self.calls = 0
        self.stops = []

    def __call__(self, sessions, run_root, cache_folder=None, jobs=None, label=""):
        start, end = self.crossings[self.calls]
        self.calls += 1
        for session in sessions:
            self.stops.append(float(session.deck.split("tran 0.1p ")[1].split()[0]))
            session.results = {point: {"period_start": start, "period_end": end} for point in session.expected}
        return sessions


def run_with(monkeypatch, crossings, stages=11):
    fake = FakeRings(crossings)
    monkeypatch.setattr(ring.simulate, "run_sessions", fake)
    monkeypatch.setattr(ring.simulate, "osdi_module", lambda: "module.osdi")
    runs = ring.run_ring(fake_context(), [(0.7, 0.0)], {(0.7, 0.0): 300e-12}, stages)
    return fake, runs


def test_period_is_three_periods_between_the_fourth_and_seventh_rise(monkeypatch):
    fake, runs = run_with(monkeypatch, [(0.95e-9, 1.85e-9)])
    assert fake.calls == 1
    assert runs[0].period == pytest.approx(300e-12, rel=1e-12, abs=0)
    assert runs[0].frequency == pytest.approx(1 / 300e-12, rel=1e-12, abs=0)
    assert fake.stops == [pytest.approx(ring.WINDOW_PERIODS * 300e-12, rel=1e-6, abs=0)]


def test_short_window_doubles(monkeypatch):
    fake, runs = run_with(monkeypatch, [(0.95e-9, 0.0), (0.95e-9, 1.85e-9)])
    assert fake.calls == 2 and len(runs) == 1
    assert fake.stops[1] == pytest.approx(2 * fake.stops[0], rel=1e-6, abs=0)


def test_window_too_short_after_three_doublings_fails(monkeypatch):
    with pytest.raises(ring.RingError, match="had not reached 6 periods after 3 doublings"):
        run_with(monkeypatch, [(0.0, 0.0)] * (ring.DOUBLINGS + 1))


@pytest.mark.parametrize("stages", [3, 10])
def test_ring_of_three_or_an_even_number_of_stages_fails(monkeypatch, stages):
    with pytest.raises(stage.ModelError, match="odd number of stages"):
        run_with(monkeypatch, [(0.95e-9, 1.85e-9)], stages)


def ring_deck(monkeypatch, fanout=None, stages=11, period=300e-12):
    fake = FakeRings([(0.95e-9, 1.85e-9)])
    decks = []

    def capture(sessions, *arguments, **keywords):
        decks.extend(session.deck for session in sessions)
        return fake(sessions, *arguments, **keywords)

    monkeypatch.setattr(ring.simulate, "run_sessions", capture)
    monkeypatch.setattr(ring.simulate, "osdi_module", lambda: "module.osdi")
    keywords = {} if fanout is None else {"fanout": fanout}
    ring.run_ring(fake_context(), [(0.7, 0.0)], {(0.7, 0.0): period}, stages, **keywords)
    return decks[0]


def test_deck_closes_the_ring_and_starts_it_from_alternate_rails(monkeypatch):
    lines = ring_deck(monkeypatch, stages=5, period=150e-12).splitlines()
    assert "x0 0 vdd r4 r0 INVx2_ASAP7_75t_R" in lines
    assert "x4 0 vdd r3 r4 INVx2_ASAP7_75t_R" in lines
    assert ".ic v(r0)=0 v(r1)={vsup} v(r2)=0 v(r3)={vsup} v(r4)=0" in lines
    assert sum(line.startswith(("xa", "xb")) for line in lines) == 10


def test_fo3_deck_keeps_the_text_on_which_its_runs_are_cached(monkeypatch):
    # ring runs are cached by the deck's text, so the FO3 deck keeps the digest of its runs so far
    digest = "e1700149a6a07726db5c1f4aa34388c41e394535f565b523d13c7426577beb87"
    assert hashlib.sha256(ring_deck(monkeypatch).encode()).hexdigest() == digest
    assert ring_deck(monkeypatch, 3) == ring_deck(monkeypatch)


def test_fo1_deck_loads_every_node_with_the_next_stage_alone(monkeypatch):
    lines = ring_deck(monkeypatch, 1).splitlines()
    assert lines[0] == "* obringdelay ring oscillator, 11 stages of INVx2_ASAP7_75t_R at fanout 1"
    stages = [line.split() for line in lines if re.fullmatch(r"x\d+ .*", line)]
    assert len(stages) == 11 and not any(line.startswith(("xa", "xb")) for line in lines)
    # each node is the input of one stage, x0 closing the ring on r10
    assert sorted(int(words[3][1:]) for words in stages) == list(range(11))
    assert "x0 0 vdd r10 r0 INVx2_ASAP7_75t_R" in lines
    assert sum(line.startswith("cx") for line in lines) == 11


@pytest.mark.parametrize("fanout", [0, 5, "3", 1.0])
def test_ring_fanout_out_of_range_or_not_a_whole_number_fails_before_a_run(monkeypatch, fanout):
    with pytest.raises(ring.RingError, match="drives 1 to 4 pins"):
        ring_deck(monkeypatch, fanout)
