import pytest

from obringdelay import simulate


def session(tmp_path, expected):
    osdi = tmp_path / "module.osdi"
    osdi.write_bytes(b"osdi")
    card = tmp_path / "card.pm"
    card.write_text(".model nmos_rvt bsimcmg_va type=1\n")
    return simulate.Session("test", "* deck\n.end\n", [str(card)], expected, str(osdi)), card


def test_result_lines_are_parsed(tmp_path):
    run, _ = session(tmp_path, {0: ["delay", "sweep"], 1: ["delay"]})
    text = ("noise\nresult point=0 delay=1.5E-11 sweep=1 2 3\n"
            "result point=1 delay=2.5E-11\n")
    parsed = simulate.parse_output(run, text)
    assert parsed[0]["delay"] == 1.5e-11 and parsed[0]["sweep"] == [1.0, 2.0, 3.0]
    assert parsed[1]["delay"] == 2.5e-11


def test_lines_of_one_point_merge(tmp_path):
    run, _ = session(tmp_path, {0: ["first", "second"]})
    parsed = simulate.parse_output(run, "result point=0 first=1\nresult point=0 second=2\n")
    assert parsed[0] == {"first": 1.0, "second": 2.0}


@pytest.mark.parametrize("text, message", [
    ("result point=0 delay=\n", "point 0: delay is missing or failed"),
    ("result point=0 delay=failed\n", "point 0: delay is not a number"),
    ("result point=0 delay=nan\n", "point 0: delay is not finite"),
    ("result point=0 other=1\n", "point 0: delay is missing"),
    ("", "point 0 gave no result line"),
    ("result delay=1\n", "without a point"),
])
def test_garbled_or_truncated_output_fails(tmp_path, text, message):
    run, _ = session(tmp_path, {0: ["delay"]})
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.parse_output(run, text)


def test_cache_key_follows_the_model_card(tmp_path):
    run, card = session(tmp_path, {0: ["delay"]})
    before = simulate.cache_key(run)
    assert simulate.cache_key(run) == before
    card.write_text(".model nmos_rvt bsimcmg_va type=1 phig=4.3\n")
    assert simulate.cache_key(run) != before


def test_cache_key_follows_the_deck(tmp_path):
    run, _ = session(tmp_path, {0: ["delay"]})
    before = simulate.cache_key(run)
    run.deck = run.deck.replace("* deck", "* deck 2")
    assert simulate.cache_key(run) != before


def test_missing_model_card_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(simulate.SimulationError, match="device models .*7nm_TT.pm: expected exactly one file"):
        simulate.model_card("tt")


def test_cpu_time_of_a_session_is_its_own_and_is_cached(tmp_path):
    # a few thousand time steps of an rc stage: some CPU time, never more than the wall time around it
    import time

    deck = ("* cpu time\nv1 a 0 pulse(0 1 0 1p 1p 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.control\n"
            "tran 1p 200n\nmeas tran top max v(b)\necho result point=0 top=$&top\n.endc\n.end\n")
    run, _ = session(tmp_path, {0: ["top"]})
    run.deck = deck
    begin = time.monotonic()
    simulate.run_session(run, str(tmp_path / "runs"), str(tmp_path / "cache"))
    wall = time.monotonic() - begin
    assert 0 < run.cpu_seconds <= wall and run.results[0]["top"] > 0.9
    again, _ = session(tmp_path, {0: ["top"]})
    again.deck = deck
    simulate.run_session(again, str(tmp_path / "runs"), str(tmp_path / "cache"))
    assert again.cpu_seconds == run.cpu_seconds and again.results == run.results


class Points:
    """a context for run_points: ngspice stood in for by a fake that answers each point's own number"""

    def __init__(self, tmp_path, folder, jobs):
        self.inputs = (str(session(tmp_path, {})[1]),)
        self.cache_folder = str(tmp_path / folder / "cache")
        self.run_root = str(tmp_path / folder / "runs")
        self.jobs = jobs
        self.label = "test"

    def groups(self, items):
        size = -(-len(items) // self.jobs)
        return simulate.chunks(items, size)

    def session(self, name, deck, expected):
        return simulate.Session(name, deck, list(self.inputs), expected, simulate.osdi_module())


def render(points):
    lines = ["* points"] + [f"* point {index}: {point}" for index, point in enumerate(points)]
    return "\n".join(lines + [".end", ""])


def answer(calls, cpu=3.0):
    def run(sessions, run_root, cache_folder=None, jobs=None, label=""):
        calls.append([session.deck for session in sessions])
        for session in sessions:
            numbers = [int(line.split(": ")[1]) for line in session.deck.splitlines() if line.startswith("* point ")]
            session.results = {position: {"value": float(number), "steps": float(number)}
                               for position, number in enumerate(numbers)}
            session.cpu_seconds = cpu
        return sessions
    return run


def test_point_key_is_the_same_in_any_session_grouping(monkeypatch, tmp_path):
    monkeypatch.setattr(simulate, "osdi_module", lambda: str(tmp_path / "module.osdi"))
    calls = []
    monkeypatch.setattr(simulate, "run_sessions", answer(calls))
    together = Points(tmp_path, "one", 1)
    apart = Points(tmp_path, "three", 3)
    first = simulate.run_points(together, [("grouped", render, [1, 2, 3])], ["value"])
    second = simulate.run_points(apart, [("apart", render, [1, 2, 3])], ["value"])
    assert [len(decks) for decks in calls] == [1, 3]
    assert [values for values, _ in first[0]] == [values for values, _ in second[0]]
    names = lambda context: sorted(path.name for path in (tmp_path / context).glob("cache/*.json"))
    assert names("one") == names("three") and len(names("one")) == 3

    # the key is that of a deck holding the point alone, and a later run of any grouping finds it
    alone = simulate.Session("alone", render([2]), list(together.inputs), {}, simulate.osdi_module())
    assert simulate.cache_key(alone) + ".json" in names("one")
    again = simulate.run_points(apart, [("again", render, [3, 1])], ["value"])
    assert len(calls) == 2 and [values["value"] for values, _ in again[0]] == [3.0, 1.0]


def test_cpu_time_of_a_session_is_shared_by_weight(monkeypatch, tmp_path):
    monkeypatch.setattr(simulate, "osdi_module", lambda: str(tmp_path / "module.osdi"))
    monkeypatch.setattr(simulate, "run_sessions", answer([], cpu=3.0))
    context = Points(tmp_path, "weighted", 1)
    [found] = simulate.run_points(context, [("weighted", render, [1, 2])], ["value"],
                                  weight=lambda values: values["steps"])
    assert [cpu for _, cpu in found] == [pytest.approx(1.0), pytest.approx(2.0)]
    [even] = simulate.run_points(context, [("even", render, [4, 5])], ["value"])
    assert [cpu for _, cpu in even] == [pytest.approx(1.5), pytest.approx(1.5)]
    with pytest.raises(simulate.SimulationError, match="do not share out"):
        simulate.run_points(context, [("zero", render, [0])], ["value"], weight=lambda values: values["steps"])
