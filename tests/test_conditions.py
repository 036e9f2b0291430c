import gzip
import os
import shutil
from dataclasses import replace

import pytest

from obringdelay.conditions import (ConditionsError, Conditions, Waveform, delay_template, driver_slew_axis,
                                    header_path, mean_waveform, read_conditions, read_driver_waveform, read_header,
                                    split_variant, waveform_from_crossings)

CASES = os.path.join(os.path.dirname(__file__), "cases")
FIXTURES = os.path.join(os.path.dirname(__file__), "fixtures")
NS = 1e-9
PS = 1e-12
# Supply (V) and temperature (C) each corner's shipped header holds.
CORNER_PVT = {"tt": (0.70, 25.0), "ss": (0.63, 100.0), "ff": (0.77, 0.0)}
NINE = [(f, c) for f in ("R", "L", "SL") for c in ("tt", "ss", "ff")]


def case(name):
    return os.path.join(CASES, name)


def sky130(pvt):
    return os.path.join(FIXTURES, f"sky130_fd_sc_hd__{pvt}.header.lib")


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
    assert c.power == "VDD"
    assert c.max_transition == pytest.approx(320 * PS)
    assert c.driver_slews == pytest.approx([value * PS for value in (5, 10, 20, 40, 80, 160, 320)])
    assert driver_slew_axis(c) == pytest.approx([value * PS for value in (5, 10, 20, 40, 80, 160, 320)])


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
    assert plain.max_transition == pytest.approx(0.09 * NS)
    assert (plain.driver_slews, plain.power) == ((), "VDD")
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
    ("header_max_transition_zero.lib", "default_max_transition"),
    ("header_driver_slew_zero.lib", "normalized_driver_waveform"),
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
        read_conditions("nokit", "tt")
    with pytest.raises(ConditionsError, match="nokit"):
        split_variant("nokit-tt")


@pytest.mark.parametrize("flavour,corner,word", [("X", "tt", "flavour"), ("R", "xx", "corner"),
                                                 ("sky130hd", "tt", "corner"), ("R", "tt_025C_1v80", "corner")])
def test_unknown_flavour_or_corner(flavour, corner, word):
    with pytest.raises(ConditionsError, match=word):
        header_path(flavour, corner)


def test_variants_of_both_kits_split():
    assert split_variant("R-ss") == ("R", "ss")
    assert split_variant("sky130hd-ss_100C_1v60") == ("sky130hd", "ss_100C_1v60")
    with pytest.raises(ConditionsError, match="FLAVOUR-CORNER"):
        split_variant("sky130hd")


def test_glob_finds_none_or_several(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(ConditionsError, match="found 0") as err:
        header_path("R", "tt")
    assert "asap7sc7p5t_INVBUF_RVT_TT_nldm_*.lib.gz" in str(err.value)
    nldm = tmp_path / "platforms" / "asap7" / "lib" / "NLDM"
    nldm.mkdir(parents=True)
    for date in ("000001", "000002"):
        (nldm / f"asap7sc7p5t_INVBUF_RVT_TT_nldm_{date}.lib.gz").write_bytes(b"")
    with pytest.raises(ConditionsError, match="found 2"):
        header_path("R", "tt")


def test_flow_home_unset(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(ConditionsError, match="FLOW_HOME"):
        header_path("R", "tt")


def test_sky130_header_path_names_the_corner():
    assert header_path("sky130hd", "ss_100C_1v60").endswith("/sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert read_conditions("sky130hd", "ss_100C_1v60").supply == 1.6


def test_delay_template_must_be_one():
    found = read_conditions("R", "tt")
    template = delay_template(found)
    assert template.index_1 == (5, 10, 20, 40, 80, 160, 320)
    with pytest.raises(ConditionsError, match="expected one template"):
        delay_template(replace(found, templates={"first": template, "second": template}))
    with pytest.raises(ConditionsError, match="found 0"):
        delay_template(replace(found, templates={}))


# sky130 high-density headers
# (supply V, temperature C) of each PVT point
SKY130_PVT = {"tt_025C_1v80": (1.80, 25.0), "ss_100C_1v60": (1.60, 100.0), "ff_n40C_1v95": (1.95, -40.0),
              "tt_100C_1v80": (1.80, 100.0), "ss_n40C_1v60": (1.60, -40.0), "ff_100C_1v95": (1.95, 100.0)}


@pytest.mark.parametrize("pvt", sorted(SKY130_PVT))
def test_sky130_headers(pvt):
    c = read_header(sky130(pvt), power="VPWR")
    assert c.library == f"sky130_fd_sc_hd__{pvt}"
    supply, temperature = SKY130_PVT[pvt]
    assert c.power == "VPWR"
    assert c.supply == pytest.approx(supply) and c.supply == c.voltage_map["VPWR"]
    assert "VDD" not in c.voltage_map
    assert {"VGND", "VPB", "VNB"} <= set(c.voltage_map)
    assert (c.voltage_map["VGND"], c.voltage_map["VNB"], c.voltage_map["VPB"]) == (0.0, 0.0, c.supply)
    assert c.temperature == pytest.approx(temperature)
    for value in (c.input_threshold_rise, c.input_threshold_fall,
                  c.output_threshold_rise, c.output_threshold_fall):
        assert value == pytest.approx(0.5)
    assert (c.slew_lower_rise, c.slew_lower_fall) == pytest.approx((0.2, 0.2))
    assert (c.slew_upper_rise, c.slew_upper_fall) == pytest.approx((0.8, 0.8))
    assert (c.time_unit, c.time_unit_text) == (1e-9, "1ns")
    assert (c.capacitance_unit, c.capacitance_unit_text) == (1e-12, "1pf")
    assert c.max_transition == pytest.approx(1.5 * NS)
    # the delay template holds placeholder indices only
    assert delay_template(c).index_1 == (1, 2, 3, 4, 5, 6, 7)

    axis = driver_slew_axis(c)
    assert len(axis) == 7
    assert all(later > earlier for earlier, later in zip(axis, axis[1:]))
    assert axis[0] == pytest.approx(0.01 * NS) and axis[-1] == pytest.approx(1.5 * NS)
    ratios = [later / earlier for earlier, later in zip(axis, axis[1:])]
    assert ratios == pytest.approx([150 ** (1 / 6)] * 6)


def test_sky130_header_needs_power_rail():
    with pytest.raises(ConditionsError) as err:
        read_header(sky130("tt_025C_1v80"))
    msg = str(err.value)
    assert sky130("tt_025C_1v80") in msg and "voltage_map" in msg and "VDD" in msg


@pytest.mark.parametrize("pvt,slews", [
    # twenty index_1 values, six pairs of them less than 1 ps apart
    ("ff_n40C_1v95", (0.01, 0.0230506, 0.0281727, 0.0531329, 0.07937, 0.122474, 0.2236068, 0.2823108,
                      0.5, 0.6299605, 0.6507428, 1.5, 1.774768, 5.0)),
    # twelve index_1 values with 1.774768, 1.7747683 and 1.77477 in one group
    ("ss_n40C_1v60", (0.01, 0.0281727, 0.07937, 0.2236068, 0.6299605, 1.774768, 2.5, 5.0)),
    ("tt_025C_1v80", (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5)),
])
def test_sky130_driver_slews_merged(pvt, slews):
    c = read_header(sky130(pvt), power="VPWR")
    assert len(c.driver_slews) == len(slews)
    assert c.driver_slews == pytest.approx([value * NS for value in slews], rel=1e-12)


def test_driver_slews_merge_limit():
    c = read_header(case("header_driver_merge.lib"), power="VPWR")
    # 0.010011 is 0.11% above 0.01 and stays, 0.10009 is 0.09% above 0.1 and goes, and 1.0012 is
    # compared with the kept 1.0 rather than the merged 1.0006
    expected = (0.01, 0.010011, 0.1, 0.5, 1.0, 1.0012, 1.5)
    assert c.driver_slews == pytest.approx([value * NS for value in expected], rel=1e-12)
    assert driver_slew_axis(c, points=3) == pytest.approx([0.01 * NS, (0.01 * 1.5) ** 0.5 * NS, 1.5 * NS])


def test_header_without_max_transition():
    with pytest.raises(ConditionsError) as err:
        read_header(case("header_no_max_transition.lib"), power="VPWR")
    msg = str(err.value)
    assert case("header_no_max_transition.lib") in msg and "default_max_transition" in msg


def test_axis_needs_driver_waveform():
    found = read_header(case("header_good.lib"))
    assert found.driver_slews == ()
    with pytest.raises(ConditionsError) as err:
        driver_slew_axis(found)
    assert case("header_good.lib") in str(err.value) and "normalized_driver_waveform" in str(err.value)


def test_axis_needs_slew_below_max_transition():
    found = read_header(sky130("tt_025C_1v80"), power="VPWR")
    for least in (1.5 * NS, 1.6 * NS):
        with pytest.raises(ConditionsError) as err:
            driver_slew_axis(replace(found, driver_slews=(least, 5 * NS)))
        msg = str(err.value)
        assert sky130("tt_025C_1v80") in msg and "normalized_driver_waveform" in msg
    assert driver_slew_axis(replace(found, driver_slews=(1.49 * NS,)), points=2) == pytest.approx(
        [1.49 * NS, 1.5 * NS])


@pytest.mark.parametrize("points", [1, 0, 2.5])
def test_axis_point_count(points):
    found = read_header(sky130("tt_025C_1v80"), power="VPWR")
    with pytest.raises(ConditionsError, match="points"):
        driver_slew_axis(found, points=points)


# the driver waveform

def mirrored(lower=0.1, upper=0.9):
    return replace(read_conditions("R", "tt"), slew_lower_rise=lower, slew_upper_rise=upper,
                   slew_lower_fall=1 - upper, slew_upper_fall=1 - lower)


def test_waveform_from_crossings_against_a_hand_calculation():
    # levels 0.05 and 0.1 crossed at 1 and 2 carry the edge back to 0 at time 0, and 0.9 and 0.95 at 12 and 14 on to
    # 1 at 16; 10 between the 10% and 90% crossings is the unit of time
    waveform = waveform_from_crossings(mirrored(), [0.05, 0.1, 0.5, 0.9, 0.95], [1.0, 2.0, 6.0, 12.0, 14.0])
    assert waveform.levels == (0.0, 0.05, 0.1, 0.5, 0.9, 0.95, 1.0)
    assert waveform.times == pytest.approx((0.0, 0.1, 0.2, 0.6, 1.2, 1.4, 1.6), rel=1e-12, abs=1e-15)
    assert waveform.time_at(0.3) == pytest.approx(0.4, rel=1e-12)
    assert waveform.time_at(0.975) == pytest.approx(1.5, rel=1e-12)
    assert waveform.end == pytest.approx(1.6, rel=1e-12)


def test_waveform_time_scales_with_the_thresholds():
    # between 20% and 80% a straight edge takes 0.6 of its travel time, which becomes the unit
    waveform = waveform_from_crossings(mirrored(0.2, 0.8), [0.1, 0.2, 0.5, 0.8, 0.9], [1.0, 2.0, 5.0, 8.0, 9.0])
    assert waveform.times == pytest.approx([value / 6 for value in (0, 1, 2, 5, 8, 9, 10)], rel=1e-12)


@pytest.mark.parametrize("levels,crossings,why", [
    ([0.1, 0.5, 0.9], [1.0, 2.0], "3 crossings|2 crossings"),
    ([0.1, 0.9], [1.0, 2.0], "three or more"),
    ([0.0, 0.1, 0.5, 0.9], [0.0, 1.0, 2.0, 3.0], "strictly between 0 and 1"),
    ([0.1, 0.5, 0.9, 1.0], [1.0, 2.0, 3.0, 4.0], "strictly between 0 and 1"),
    ([0.1, 0.5, 0.9], [1.0, 3.0, 2.0], "not strictly increasing"),
    ([0.1, 0.5, 0.45, 0.9], [1.0, 2.0, 3.0, 4.0], "not strictly increasing"),
    ([0.2, 0.5, 0.9], [1.0, 2.0, 3.0], "slew thresholds"),
])
def test_waveform_from_bad_crossings_fails(levels, crossings, why):
    with pytest.raises(ConditionsError, match=why):
        waveform_from_crossings(mirrored(), levels, crossings)


def test_waveform_needs_mirrored_thresholds():
    found = replace(mirrored(), slew_upper_fall=0.8)
    with pytest.raises(ConditionsError, match="not mirrored"):
        waveform_from_crossings(found, [0.1, 0.5, 0.9], [1.0, 2.0, 3.0])


@pytest.mark.parametrize("levels,times,why", [
    ((0.0, 1.0), (0.0,), "as many times as levels"),
    ((0.1, 1.0), (0.0, 1.0), "from 0 to 1"),
    ((0.0, 0.9), (0.0, 1.0), "from 0 to 1"),
    ((0.0, 1.0), (0.5, 1.0), "from 0"),
    ((0.0, 0.5, 0.5, 1.0), (0.0, 1.0, 2.0, 3.0), "levels are not strictly increasing"),
    ((0.0, 0.5, 1.0), (0.0, 2.0, 1.0), "times are not strictly increasing"),
    ((0.0, 1.0), (0.0, float("nan")), "not finite"),
])
def test_bad_waveform_fails(levels, times, why):
    with pytest.raises(ConditionsError, match=why):
        Waveform(levels, times)


def test_waveform_level_outside_its_travel_fails():
    waveform = Waveform((0.0, 1.0), (0.0, 1.25))
    assert waveform.time_at(0.0) == 0.0 and waveform.time_at(1.0) == 1.25
    for level in (-0.01, 1.01):
        with pytest.raises(ConditionsError, match="not a share"):
            waveform.time_at(level)


def test_mean_waveform_in_both_orders():
    early = Waveform((0.0, 0.5, 1.0), (0.0, 0.4, 1.2))
    late = Waveform((0.0, 0.5, 1.0), (0.0, 0.8, 1.6))
    for first, second in ((early, late), (late, early)):
        assert mean_waveform(first, second).times == pytest.approx((0.0, 0.6, 1.4), rel=1e-12)
    with pytest.raises(ConditionsError, match="same levels"):
        mean_waveform(early, Waveform((0.0, 0.4, 1.0), (0.0, 0.4, 1.2)))


def header_with_waveform(tmp_path, text):
    path = tmp_path / "waveform.lib"
    path.write_text(text)
    return str(path)


def written_header(found, waveform):
    from obringdelay import liberty
    table = liberty.Table((5e-12, 10e-12), (1e-15, 2e-15), ((1e-12, 2e-12), (3e-12, 4e-12)))
    return liberty.header_text(replace(found, waveform=waveform), "case_lib", "the waveform tests", [table]) + "}\n"


def test_driver_waveform_reads_back_as_written(tmp_path):
    found = mirrored()
    waveform = waveform_from_crossings(found, [0.05, 0.1, 0.5, 0.9, 0.95], [1.0, 2.0, 6.0, 12.0, 14.0])
    path = header_with_waveform(tmp_path, written_header(found, waveform))
    back = read_driver_waveform(path)
    assert back.levels == waveform.levels
    assert back.times == pytest.approx(waveform.times, rel=1e-9, abs=1e-12)
    # the rows are the shape times each header slew: 1.6 x 320 ps at the last level of the last row
    text = open(path).read()
    assert '"0, 32, 64, 192, 384, 448, 512"' in text
    assert read_header(path).driver_slews == found.driver_slews


def test_header_without_driver_waveform_is_a_straight_ramp(tmp_path):
    path = header_with_waveform(tmp_path, written_header(mirrored(), None))
    assert "normalized_driver_waveform" not in open(path).read()
    assert read_driver_waveform(path) is None


@pytest.mark.parametrize("change,why", [
    (lambda text: text.replace('"0, 32, 64, 192, 384, 448, 512"', '"0, 32, 64, 190, 384, 448, 512"'),
     "is not the row of slew 5 scaled"),
    (lambda text: text.replace('"0, 32, 64, 192, 384, 448, 512"', '"0, 32, 64, 192, 384, 448"'), "cannot read"),
    (lambda text: text.replace('"0, 32, 64, 192, 384, 448, 512"', '"0, 32, x, 192, 384, 448, 512"'), "cannot read"),
    (lambda text: text.replace(', \\\n      "0, 32, 64, 192, 384, 448, 512" \\', ' \\'), "values are 6 x 7, not 7 x 7"),
    (lambda text: text.replace("  normalized_driver_waveform (driver_waveform_template) {",
                               "  normalized_driver_waveform (driver_waveform_template) {\n    index_1 (\"5\");"
                               "\n    index_2 (\"0, 1\");\n    values (\"0, 2\");\n  }\n"
                               "  normalized_driver_waveform (driver_waveform_template) {"), "2 groups"),
])
def test_garbled_driver_waveform_fails(tmp_path, change, why):
    found = mirrored()
    waveform = waveform_from_crossings(found, [0.05, 0.1, 0.5, 0.9, 0.95], [1.0, 2.0, 6.0, 12.0, 14.0])
    path = header_with_waveform(tmp_path, change(written_header(found, waveform)))
    with pytest.raises(ConditionsError, match=why):
        read_driver_waveform(path)


def test_driver_waveform_whose_span_is_not_its_slew_fails(tmp_path):
    found = mirrored()
    # a straight edge whose 10 to 90% time is 0.9 of its slew
    waveform = Waveform((0.0, 0.1, 0.9, 1.0), (0.0, 0.1125, 1.0125, 1.125))
    path = header_with_waveform(tmp_path, written_header(found, waveform))
    with pytest.raises(ConditionsError, match="in 0.9 of its slew"):
        read_driver_waveform(path)
