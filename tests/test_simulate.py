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
    with pytest.raises(simulate.SimulationError, match="model card not found"):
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
