import json
import os

import pytest

from obringdelay import conditions, liberty, peer, simulate

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture(scope="module")
def found():
    return conditions.read_conditions("R", "tt")


def test_inverter_configuration_puts_the_cell_first_and_stretches_the_slews(tmp_path, found):
    written = peer.write_config("INVx2", "R", "tt", tmp_path, "ngspice-shared", found)
    with open(tmp_path / peer.CONFIG) as handle:
        config = json.load(handle)
    assert config == written
    settings = config["settings"]
    template = conditions.delay_template(found)

    # 10 to 90% of the ramp is 0.8 of it, so charlib's 0 to 100% slews are the index over 0.8
    assert found.slew_derate == 1 and (found.slew_lower_rise, found.slew_upper_rise) == (0.1, 0.9)
    assert settings["cell_defaults"]["slews"] == pytest.approx([value / 0.8 for value in template.index_1])
    assert settings["cell_defaults"]["slews"][0] == pytest.approx(6.25)
    assert settings["cell_defaults"]["loads"] == pytest.approx([value * 2 for value in template.index_2])
    assert settings["units"] == {"time": "ps", "voltage": "V", "capacitive_load": "fF"}

    assert settings["named_nodes"]["vdd"] == {"name": "VDD", "voltage": found.supply}
    assert settings["temperature"] == found.temperature
    assert settings["logic_thresholds"] == {"low": 0.1, "high": 0.9, "low_to_high": 0.5, "high_to_low": 0.5}

    (name, cell), = config["cells"].items()
    assert name == "INVx2_ASAP7_75t_R"
    assert (cell["inputs"], cell["outputs"], cell["functions"]) == (["A"], ["Y"], ["Y=!A"])
    with open(cell["netlist"]) as handle:
        text = handle.read()
    subcircuits = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert subcircuits[0] == "INVx2_ASAP7_75t_R"
    assert {"PM_INVx2_ASAP7_75t_R%A", "PM_INVx2_ASAP7_75t_R%Y"} <= set(subcircuits[1:])
    # charlib's own search: the first .subckt line that holds the cell name in capitals
    first = next(line for line in text.splitlines() if "SUBCKT" in line.upper() and name.upper() in line.upper())
    assert first.split()[1] == name

    osdi, card = settings["cell_defaults"]["models"]
    with open(osdi) as handle:
        assert handle.read().splitlines() == [".control", f"pre_osdi {simulate.osdi_module()}", ".endc"]
    assert card == simulate.model_card("tt")

    back = peer.read_config(tmp_path)
    assert back["mode"] == "ngspice-shared" and back["time_unit"] == 1e-12 and back["capacitance_unit"] == 1e-15


def test_nand_function_is_written_in_charlib_syntax(tmp_path, found):
    config = peer.write_config("NAND2xp5", "R", "tt", tmp_path, "ngspice-subprocess", found)
    (cell,) = config["cells"].values()
    assert cell["functions"] == ["Y=!(A&B)"] and cell["inputs"] == ["A", "B"]
    assert config["settings"]["cell_defaults"]["loads"][0] == pytest.approx(
        conditions.delay_template(found).index_2[0] * 0.5)


def test_unknown_mode_fails(tmp_path, found):
    with pytest.raises(peer.PeerError, match="simulator mode"):
        peer.write_config("INVx2", "R", "tt", tmp_path, "xyce-serial", found)


def test_log_without_measurements_reports_not_run_and_no_table():
    outcome = peer.read_log(case("peer_charlib_shared_INVx2.txt"), "INVx2", "ngspice-shared")
    assert not outcome.ran and outcome.tables == {}
    assert outcome.error == "IndexError: prop_in_out"
    assert outcome.delay_points == 3 and outcome.module == "yes"
    assert outcome.tail[-1] == "IndexError: prop_in_out"
    assert "average_propagation_delay" in outcome.tail[-4]

    text = "\n".join(peer.report_lines([outcome], "abc1234-dirty", "obringdelay peer --flavour R --corner tt"))
    assert "| ngspice-shared | INVx2 | not run | 3 | yes |" in text
    assert "CharLib stopped with `IndexError: prop_in_out`" in text
    assert "Not run, because no CharLib run gave tables." in text
    assert "largest difference" not in text and "| characteriser |" not in text
    assert "abc1234-dirty, from a work tree with uncommitted changes" in text


def test_subprocess_log_stops_before_any_delay_point():
    outcome = peer.read_log(case("peer_charlib_subprocess_INVx2.txt"), "INVx2", "ngspice-subprocess")
    assert not outcome.ran
    assert outcome.error == "NameError: Expected label Circuit instead of Note"
    assert outcome.delay_points == 0 and outcome.module == "not shown"


def test_log_whose_library_has_no_tables_is_not_run(tmp_path):
    written = tmp_path / "charlib.lib"
    written.write_text('library (charlib) {\n  cell (INVX2_ASAP7_75T_R) {\n    pin (A) {\n'
                       '      direction : input;\n    }\n  }\n}\n')
    log = tmp_path / "charlib.txt"
    log.write_text(f"{peer.STARTED} {tmp_path}\nResults written to {written}\n")
    outcome = peer.read_log(log, "INVx2", "ngspice-shared")
    assert not outcome.ran and outcome.tables == {}
    assert "holds no cell_rise" in outcome.error


@pytest.mark.parametrize("text, message", [
    (None, "log not found"),
    ("Startpoint: x1\nEndpoint: x5\n", "not a charlib log"),
    (b"\xff\xfe\x00garbled", "not text"),
])
def test_missing_or_foreign_log_fails(tmp_path, text, message):
    path = tmp_path / "charlib.txt"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(peer.PeerError, match=message):
        peer.read_log(path, "INVx2", "ngspice-shared")


def test_log_cut_inside_its_traceback_fails():
    with pytest.raises(peer.PeerError, match="without an exception line"):
        peer.read_log(case("peer_charlib_truncated.txt"), "INVx2", "ngspice-shared")


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(peer.PeerError, match="configuration not found"):
        peer.read_config(tmp_path)
    (tmp_path / peer.CONFIG).write_text('{"settings": {"simulator": "ngspice-shared"')
    with pytest.raises(peer.PeerError, match="cannot read"):
        peer.read_config(tmp_path)
    (tmp_path / peer.CONFIG).write_text('{"settings": {}, "cells": {}}')
    with pytest.raises(peer.PeerError, match="not a charlib configuration"):
        peer.read_config(tmp_path)


def test_header_with_thresholds_that_charlib_cannot_take_fails(tmp_path):
    # 55% rising and 45% falling, where charlib has one input threshold
    with pytest.raises(peer.PeerError, match="one input threshold"):
        peer.write_config("INVx2", "R", "tt", tmp_path, "ngspice-shared",
                          conditions.read_header(case("header_good.lib")))
    assert not os.listdir(tmp_path)


def table_text(kind, ramps, loads, values):
    rows = ", \\\n".join('"' + ", ".join(f"{value:g}" for value in row) + '"' for row in values)
    return (f"      {kind} (delay_template_2x2) {{\n"
            f'        index_1 ("{", ".join(f"{value:g}" for value in ramps)}");\n'
            f'        index_2 ("{", ".join(f"{value:g}" for value in loads)}");\n'
            f"        values ( \\\n{rows});\n      }}\n")


def test_comparison_is_made_at_equal_10_to_90_input_times(tmp_path, found):
    # ours: delay = slew + 1 ps per fF, in seconds and farads; charlib's points at 0 to 100% ramps
    slews, loads = (4e-12, 20e-12), (1e-15, 4e-15)
    ours_values = [[slew + load * 1e3 for load in loads] for slew in slews]
    table = liberty.Table(slews, loads, ours_values)
    ours = {"INVx2_ASAP7_75t_R": {("A", None): {kind: table for kind in peer.TABLES}}}
    ramps = [5.0, 25.0]
    theirs = [[ramp * 0.8 + load for load in (1.0, 4.0)] for ramp in ramps]
    theirs[1][1] += 0.5
    timing = "".join(table_text(kind, ramps, (1.0, 4.0), theirs) for kind in peer.TABLES)
    written = tmp_path / "charlib.lib"
    written.write_text("library (charlib) {\n  cell (INVX2_ASAP7_75T_R) {\n    pin (Y) {\n"
                       f'    timing () {{\n      related_pin : "A";\n{timing}    }}\n    }}\n  }}\n}}\n')
    log = tmp_path / "charlib.txt"
    log.write_text(f"{peer.STARTED} {tmp_path}\nRunning delay x\nResults written to {written}\n")

    outcome = peer.read_log(log, "INVx2", "ngspice-shared")
    assert outcome.ran
    config = {"cell": "INVx2_ASAP7_75t_R", "time_unit": 1e-12, "capacitance_unit": 1e-15}
    rows = peer.compare(outcome, config, found, ours)
    assert len(rows) == 4
    for row in rows:
        assert row["difference"] == pytest.approx(0.5e-12)
        assert (row["slew"], row["load"]) == (pytest.approx(20e-12), pytest.approx(4e-15))
        assert row["relative"] == pytest.approx(0.5 / 24)
    assert all(row["points"] == 4 for row in rows)

    outcome.seconds = 12.5
    text = "\n".join(peer.report_lines([outcome], "abc1234", "obringdelay peer", {("ngspice-shared", "INVx2"): rows},
                                       30.0))
    assert "| ngspice-shared | INVx2 | A | cell_fall | 4 | +0.500 ps | 20 ps, 4 fF | 2.08% |" in text
    assert "| CharLib, ngspice-shared | 12.5 s |" in text and "| 30.0 s |" in text
