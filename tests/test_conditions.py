import gzip
import os
import shutil
from dataclasses import replace

import pytest

from obringdelay.conditions import (ConditionsError, Conditions, delay_template, header_path,
                                    read_conditions, read_header)

CASES = os.path.join(os.path.dirname(__file__), "cases")
# Supply (V) and temperature (C) each corner's shipped header holds.
CORNER_PVT = {"tt": (0.70, 25.0), "ss": (0.63, 100.0), "ff": (0.77, 0.0)}
NINE = [(f, c) for f in ("R", "L", "SL") for c in ("tt", "ss", "ff")]


def case(name):
    return os.path.join(CASES, name)


@pytest.mark.parametrize("flavour,corner", NINE)
def test_shipped_headers(flavour, corner):
    assert os.environ.get("FLOW_HOME"), "FLOW_HOME must be set for the kit tests"
    c = read_conditions(flavour, corner)
    assert isinstance(c, Conditions)
    vt = {"R": "RVT", "L": "LVT", "SL": "SLVT"}[flavour]
    assert os.path.basename(c.path).startswith(f"asap7sc7p5t_INVBUF_{vt}_{corner.upper()}_nldm_")
    assert c.path == header_path(flavour, corner)
    assert (c.flavour, c.corner) == (flavour, corner)
    assert vt in c.library
    supply, temperature = CORNER_PVT[corner]
    assert c.supply == pytest.approx(supply)
    assert c.voltage_map["VDD"] == pytest.approx(supply)
    assert c.voltage_map["VSS"] == 0.0
    assert c.temperature == pytest.approx(temperature)
    for value in (c.input_threshold_rise, c.input_threshold_fall,
                  c.output_threshold_rise, c.output_threshold_fall):
        assert value == pytest.approx(0.5)
    assert (c.slew_lower_rise, c.slew_lower_fall) == pytest.approx((0.1, 0.1))
    assert (c.slew_upper_rise, c.slew_upper_fall) == pytest.approx((0.9, 0.9))
    assert c.slew_derate == 1.0
    assert (c.time_unit, c.time_unit_text) == (1e-12, "1ps")
    assert (c.capacitance_unit, c.capacitance_unit_text) == (1e-15, "1ff")
    delay = c.templates["delay_template_7x7_x1"]
    assert (delay.variable_1, delay.variable_2) == ("input_net_transition",
                                                    "total_output_net_capacitance")
    assert delay.index_1 == (5, 10, 20, 40, 80, 160, 320)
    assert len(delay.index_2) == 7 and delay.index_2[0] == pytest.approx(0.72)
    assert not any("power" in name for name in c.templates)


def test_made_up_header_values_come_from_file(tmp_path):
    """Every value is read from the file; the cell group after the header is never parsed."""
    plain = read_header(case("header_good.lib"), "L", "ss")
    assert (plain.library, plain.flavour, plain.corner) == ("casehdr_good", "L", "ss")
    assert (plain.supply, plain.temperature) == (0.55, -40.0)
    assert plain.voltage_map == {"VDD": 0.55, "VSS": 0.0}
    assert (plain.input_threshold_rise, plain.input_threshold_fall) == (0.55, 0.45)
    assert (plain.output_threshold_rise, plain.output_threshold_fall) == (0.6, 0.4)
    assert (plain.slew_lower_rise, plain.slew_upper_rise) == (0.2, 0.8)
    assert (plain.slew_lower_fall, plain.slew_upper_fall) == (0.3, 0.7)
    assert plain.slew_derate == 0.5
    assert (plain.time_unit, plain.time_unit_text) == (1e-9, "1ns")
    assert (plain.capacitance_unit, plain.capacitance_unit_text) == (1e-12, "1pf")
    assert set(plain.templates) == {"hold_tpl_2", "dly_tpl_3x2"}
    assert plain.templates["dly_tpl_3x2"].index_2 == (0.002, 0.004)
    hold = plain.templates["hold_tpl_2"]
    assert (hold.variable_2, hold.index_2) == (None, None)
    gz = tmp_path / "header_good.lib.gz"
    with open(case("header_good.lib"), "rb") as src, gzip.open(gz, "wb") as dst:
        shutil.copyfileobj(src, dst)
    packed = read_header(str(gz), "L", "ss")
    assert packed.path == str(gz)
    assert replace(packed, path="") == replace(plain, path="")


@pytest.mark.parametrize("name,field", [
    ("header_no_nom_voltage.lib", "nom_voltage"),
    ("header_time_unit_fs.lib", "time_unit"),
    ("header_cap_unit_nf.lib", "capacitive_load_unit"),
    ("header_no_vdd.lib", "voltage_map"),
    ("header_no_delay_template.lib", "lu_table_template"),
])
def test_bad_header_names_file_and_field(name, field):
    with pytest.raises(ConditionsError) as err:
        read_header(case(name))
    assert case(name) in str(err.value) and field in str(err.value)


def test_nom_voltage_differs_from_vdd():
    with pytest.raises(ConditionsError) as err:
        read_header(case("header_vdd_mismatch.lib"))
    msg = str(err.value)
    assert case("header_vdd_mismatch.lib") in msg
    assert "nom_voltage" in msg and "voltage_map" in msg and "VDD" in msg


def test_garbled_header():
    with pytest.raises(ConditionsError) as err:
        read_header(case("header_truncated.lib"))
    assert case("header_truncated.lib") in str(err.value)


def test_missing_file(tmp_path):
    missing = str(tmp_path / "no_such_header.lib.gz")
    with pytest.raises(ConditionsError) as err:
        read_header(missing)
    assert missing in str(err.value)


def test_unknown_kit():
    with pytest.raises(ConditionsError, match="nokit"):
        read_conditions("R", "tt", kit="nokit")


@pytest.mark.parametrize("flavour,corner,word", [("X", "tt", "flavour"), ("R", "xx", "corner")])
def test_unknown_flavour_or_corner(flavour, corner, word):
    with pytest.raises(ConditionsError, match=word):
        header_path(flavour, corner)


def test_glob_finds_none_or_several(tmp_path):
    with pytest.raises(ConditionsError, match="found 0") as err:
        header_path("R", "tt", flow_home=str(tmp_path))
    assert "asap7sc7p5t_INVBUF_RVT_TT_nldm_*.lib.gz" in str(err.value)
    nldm = tmp_path / "platforms" / "asap7" / "lib" / "NLDM"
    nldm.mkdir(parents=True)
    for date in ("000001", "000002"):
        (nldm / f"asap7sc7p5t_INVBUF_RVT_TT_nldm_{date}.lib.gz").write_bytes(b"")
    with pytest.raises(ConditionsError, match="found 2"):
        header_path("R", "tt", flow_home=str(tmp_path))


def test_flow_home_unset(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(ConditionsError, match="FLOW_HOME"):
        header_path("R", "tt")


def test_delay_template_must_be_one():
    found = read_conditions("R", "tt")
    template = delay_template(found)
    assert template.index_1 == (5, 10, 20, 40, 80, 160, 320)
    with pytest.raises(ConditionsError, match="expected one template"):
        delay_template(replace(found, templates={"first": template, "second": template}))
    with pytest.raises(ConditionsError, match="found 0"):
        delay_template(replace(found, templates={}))
