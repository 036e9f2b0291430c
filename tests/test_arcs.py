import dataclasses
import os
import re
import subprocess

import numpy as np
import pytest
from conftest import SUBCIRCUITS, fake_context, kit_context

from obringdelay import arcs, cells, conditions, context, kits, liberty, library, pending, simulate, stage

SLEWS = tuple(value * 1e-12 for value in (5, 10, 20, 40, 80, 160, 320))
LOADS = tuple(value * 1e-15 for value in (1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16))


def header():
    return conditions.read_conditions("R", "tt")


def test_load_axis_scales_with_the_drive_in_the_name():
    found = header()
    for drive, scale in ((2, 2), (8, 8), (0.5, 0.5), (0.33, 0.5)):
        slews, loads = arcs.axes(found, drive)
        assert slews == pytest.approx(SLEWS, rel=1e-12, abs=0)
        assert loads == pytest.approx(tuple(value * scale / 2 for value in LOADS), rel=1e-12, abs=0)
    assert len(arcs.unseen_points(slews, loads)) == 36
    assert arcs.centres((5, 10, 20)) == (7.5, 15)


def test_light_load_point_leads_the_inverter_axis_and_leaves_the_xp33_axis_alone():
    found = header()
    # NOR3xp33 B at R tt is about 0.45 fF: below INVx2's first load of 1.44 fF, above NOR3xp33's 0.36 fF
    lightest = 0.4544355e-15
    slews, loads = arcs.axes(found, 2, lightest)
    middle = (lightest * 1.44e-15) ** 0.5
    assert slews == pytest.approx(SLEWS, rel=1e-12, abs=0)
    assert loads == pytest.approx((lightest, middle, *LOADS), rel=1e-12, abs=0)
    assert len(arcs.training_points(slews, loads)) == 7 * 9 and len(arcs.unseen_points(slews, loads)) == 6 * 8
    assert arcs.centres(loads)[:2] == pytest.approx(((lightest + middle) / 2, (middle + 1.44e-15) / 2), rel=1e-12,
                                                    abs=0)
    assert arcs.axes(found, 8, lightest)[1] == pytest.approx(
        (lightest, (lightest * 5.76e-15) ** 0.5, *(value * 4 for value in LOADS)), rel=1e-12, abs=0)
    # xp33: the index already starts below the pin, and prepending it would make the index decrease
    unchanged = arcs.axes(found, 0.33)[1]
    assert arcs.axes(found, 0.33, lightest)[1] == unchanged
    assert unchanged[0] == pytest.approx(0.36e-15, rel=1e-12, abs=0)
    # a pin equal to the first load adds no point, and one just below it does
    assert arcs.axes(found, 2, LOADS[0])[1] == arcs.axes(found, 2)[1]
    assert len(arcs.axes(found, 2, LOADS[0] * (1 - 1e-9))[1]) == 9
    for garbled in (0.0, -1e-15, float("nan")):
        with pytest.raises(arcs.ArcError, match="not a positive capacitance"):
            arcs.axes(found, 2, garbled)


def test_inserted_light_load_gets_a_training_load_strictly_inside_its_interval():
    found = header()
    lightest = 0.4544355e-15
    for drive in (2, 8):
        loads = arcs.axes(found, drive, lightest)[1]
        first = arcs.axes(found, drive)[1][0]
        assert loads[0] == lightest and loads[2] == first and lightest < loads[1] < first
        assert loads == tuple(sorted(loads)) and len(set(loads)) == len(loads)


def test_light_band_lies_inside_the_inserted_interval_clear_of_its_runs():
    found = header()
    lightest = 0.4544355e-15
    slews, loads = arcs.axes(found, 8, lightest)
    band = arcs.light_band(found, 8, loads)
    assert len(band) == arcs.BAND_LOADS and band == tuple(sorted(band))
    assert lightest < band[0] and band[-1] < 5.76e-15
    # a quarter of the way in log load, from the lightest pin to INVx8's first load of 5.76 fF
    assert band[0] == pytest.approx(lightest * (5.76e-15 / lightest) ** 0.125, rel=1e-12, abs=0)
    runs = set(loads) | set(arcs.centres(loads))
    assert all(min(abs(load - other) for other in runs) > 0.05 * load for load in band)
    assert len(arcs.band_points(slews, band)) == 13 * arcs.BAND_LOADS
    # no band where the axis starts at the kit's own first load
    assert arcs.light_band(found, 0.33, arcs.axes(found, 0.33, lightest)[1]) == ()
    assert arcs.light_band(found, 2, arcs.axes(found, 2)[1]) == ()


def test_band_ratio_against_a_hand_calculation():
    # runs on a plain surface, except the band points, where ngspice is taken 3% slower than the surface; the
    # tables hold the surface, so each band entry's ratio is 0.03 / 1.03 over the 5% share
    found = header()
    inverter = cells.load("INVx8", "R", SUBCIRCUITS)
    lightest = 0.4544355e-15
    slews, loads = arcs.axes(found, 8, lightest)
    band = arcs.light_band(found, 8, loads)
    inside = set(arcs.band_points(slews, band))
    runs = {}
    for slew, load in arcs.training_points(slews, loads) + arcs.unseen_points(slews, loads) + sorted(inside):
        scale = 1.03 if (slew, load) in inside else 1.0
        edge = arcs.Edge((200e-12 + 0.10 * slew + 4e3 * load) * scale, (100e-12 + 0.2 * slew + 6e3 * load) * scale)
        runs[("INVx8", "A", "none", slew, load)] = arcs.ArcPoint(slew, load, edge, edge, 1e-9)
    usage = {("INVx8", "A", "none"): {"transients": 1, "cpu_seconds": 1.0, "cpu_rise": 0.5, "cpu_fall": 0.5}}
    result = arcs.cell_result(found, inverter, slews, loads, runs, usage, liberty.Table, band)
    hand = 0.03 / 1.03 / 0.05
    for key in ("with_middle", "without_middle"):
        assert result["band"][key]["ratio"] == pytest.approx(hand, rel=0.02)
    assert result["band"]["points"] == 13 * arcs.BAND_LOADS
    # the model's own share of 4.5% is what the band points gate
    assert result["model_worst"]["ratio"] == pytest.approx(0.03 / 1.03 / 0.045, rel=0.1)
    assert result["worst_ratio"] <= 1


def test_ramp_and_offset_follow_the_thresholds_and_derate():
    found = dataclasses.replace(header(), slew_lower_rise=0.2, slew_upper_rise=0.8, slew_derate=0.6,
                                input_threshold_rise=0.4)
    # 100 ps at 20 to 80% with a derate of 0.6 is a 60 ps ramp between the thresholds, 100 ps in all
    assert arcs.ramp(found, 100e-12, "rise") == pytest.approx(100e-12, rel=1e-12, abs=0)
    assert arcs.input_offset(found, 100e-12, "rise") == pytest.approx(40e-12, rel=1e-12, abs=0)
    assert arcs.ramp(header(), 80e-12, "fall") == pytest.approx(100e-12, rel=1e-12, abs=0)


def test_straight_ramp_source_is_the_ramp_of_the_decks():
    assert arcs.source_points(header()) == "{tstart} 0 {tstart+trise} {vsup} {tsecond} {vsup} {tsecond+tfall} 0"


def shaped():
    # reaches 10% at 0.2, 50% at 0.5 and 90% at 1.2 of its 10 to 90% time, and 100% at 1.6
    waveform = conditions.Waveform((0.0, 0.1, 0.5, 0.9, 1.0), (0.0, 0.2, 0.5, 1.2, 1.6))
    return dataclasses.replace(header(), waveform=waveform)


def test_ramp_and_offset_of_a_driver_waveform_against_a_hand_calculation():
    found = shaped()
    # a slew of 20 ps is 20 ps from 10% to 90%: the edge lasts 1.6 x 20 ps and crosses 50% at 0.5 x 20 ps
    for direction in ("rise", "fall"):
        assert arcs.ramp(found, 20e-12, direction) == pytest.approx(32e-12, rel=1e-12)
        assert arcs.input_offset(found, 20e-12, direction) == pytest.approx(10e-12, rel=1e-12)
    # an input threshold of 30% lies halfway between the 10% and 50% points
    found = dataclasses.replace(found, input_threshold_rise=0.3, input_threshold_fall=0.7)
    assert arcs.input_offset(found, 20e-12, "rise") == pytest.approx(7e-12, rel=1e-12)
    assert arcs.input_offset(found, 20e-12, "fall") == pytest.approx(7e-12, rel=1e-12)


def test_driver_waveform_source_rises_and_falls_mirrored():
    text = arcs.source_points(shaped())
    assert text == ("{tstart} 0 {tstart+trise*0.125} {vsup*0.1} {tstart+trise*0.3125} {vsup*0.5} "
                    "{tstart+trise*0.75} {vsup*0.9} {tstart+trise} {vsup} "
                    "{tsecond} {vsup} {tsecond+tfall*0.125} {vsup*0.9} {tsecond+tfall*0.3125} {vsup*0.5} "
                    "{tsecond+tfall*0.75} {vsup*0.1} {tsecond+tfall} 0")


def test_driver_waveform_with_thresholds_that_are_not_mirrored_fails():
    found = dataclasses.replace(shaped(), slew_lower_fall=0.2)
    with pytest.raises(conditions.ConditionsError, match="not mirrored"):
        arcs.ramp(found, 20e-12, "rise")


def edge_values(first_in, first_out, first_lower, first_upper, second_in, second_out, second_lower, second_upper):
    return {"in_first": first_in, "out_first": first_out, "lower_first": first_lower, "upper_first": first_upper,
            "in_second": second_in, "out_second": second_out, "lower_second": second_lower,
            "upper_second": second_upper, **{name: 0.0 for name in arcs.AGAIN}}


def test_read_point_gives_delay_and_slew_by_edge():
    found = header()
    inverter = cells.load("INVx2", "R", SUBCIRCUITS)
    state = inverter.side_states()["A"][0]
    point = arcs.arc_point(found, 20e-12, 1e-15, 200e-12)
    # the input rises first, so an inverter's output falls first; 10% is reached after 90% when falling
    values = edge_values(22.5e-12, 30e-12, 40e-12, 24e-12, 247.5e-12, 260e-12, 252e-12, 270e-12)
    rise, fall = arcs.read_point(found, state, point, values)
    assert fall.delay == pytest.approx(7.5e-12, rel=1e-9, abs=0) and fall.slew == pytest.approx(16e-12, rel=1e-9, abs=0)
    assert rise.delay == pytest.approx(12.5e-12, rel=1e-9, abs=0) and rise.slew == pytest.approx(18e-12, rel=1e-9, abs=0)


def test_read_point_divides_the_threshold_span_by_the_derate():
    found = dataclasses.replace(header(), slew_derate=0.5)
    state = cells.load("INVx2", "R", SUBCIRCUITS).side_states()["A"][0]
    point = arcs.arc_point(found, 20e-12, 1e-15, 200e-12)
    values = edge_values(22.5e-12, 30e-12, 40e-12, 24e-12, 247.5e-12, 260e-12, 252e-12, 270e-12)
    rise, fall = arcs.read_point(found, state, point, values)
    # 16 and 18 ps between the thresholds over a derate of 0.5
    assert fall.slew == pytest.approx(32e-12, rel=1e-9, abs=0) and rise.slew == pytest.approx(36e-12, rel=1e-9, abs=0)
    assert fall.delay == pytest.approx(7.5e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, value", [("lower_second", 0.0), ("lower_first", 200e-12)])
def test_read_point_asks_for_a_longer_window(name, value):
    found = header()
    state = cells.load("INVx2", "R", SUBCIRCUITS).side_states()["A"][0]
    point = arcs.arc_point(found, 20e-12, 1e-15, 200e-12)
    values = edge_values(22.5e-12, 30e-12, 40e-12, 24e-12, 247.5e-12, 260e-12, 252e-12, 270e-12)
    # a failed measure keeps its preset zero; a last threshold past half the window is too late
    values[name] = value
    assert arcs.read_point(found, state, point, values) is None


@pytest.mark.parametrize("slew, span, step", [(20e-12, 100e-12, 0.5e-12), (80e-12, 1e-9, 2.5e-12),
                                               (80e-12, 4e-9, 4e-12), (20e-12, 4e-9, 3.125e-12),
                                               (5e-12, 4e-9, 0.78125e-12), (5e-12, 100e-12, 0.6250e-12 / 2.4),
                                               (10e-12, 100e-12, 0.5e-12)])
def test_time_step_follows_the_window_and_the_input_ramp(slew, span, step):
    # a 20 ps slew is a 25 ps ramp from 10 to 90%, and an eighth of it is 3.125 ps; a 5 ps slew is a 6.25 ps ramp,
    # whose 24th lowers the 0.5 ps floor of a short window, and a 10 ps slew's 24th lies above it
    assert arcs.arc_point(header(), slew, 1e-15, span)["max_step"] == pytest.approx(step, rel=1e-12, abs=0)
    assert arcs.arc_point(header(), slew, 1e-15, span, arcs.TIGHTER)["max_step"] == pytest.approx(
        step / 2, rel=1e-12, abs=0)


def test_deck_measures_the_output_edges_in_the_order_of_the_sense():
    found = header()
    nand = cells.load("NAND2xp5", "R", SUBCIRCUITS)
    state = nand.side_states()["B"][0]
    variant = context.Context("R", "tt", found, "* header", "cells.sp", (), "INVx2_ASAP7_75t_R", "runs", None, 1)
    deck = arcs.render_arc(variant, nand, state, [arcs.arc_point(found, 20e-12, 1e-15, 200e-12)])
    assert deck.startswith("* obringdelay arc of NAND2xp5_ASAP7_75t_R input B with A=1")
    assert "xdut 0 vdd vdd a y NAND2xp5_ASAP7_75t_R" in deck
    assert "meas tran out_first when v(y)=0.35 fall=last to=2.35e-10" in deck
    assert "meas tran lower_second when v(y)=0.07 rise=last from=2.35e-10" in deck
    assert "meas tran upper_second when v(y)=0.63 rise=last from=2.35e-10" in deck
    assert "meas tran upper_first_again when v(y)=0.63 cross=2 to=2.35e-10" in deck
    assert re.search(r"^tran 0.1p 4.6\S* 0 5e-13$", deck, re.MULTILINE)


def surface_grid(function):
    return [[function(slew, load) for load in LOADS] for slew in SLEWS]


def test_fit_holds_a_grid_with_negative_delays():
    found = header()
    # a fast output at slow inputs and small loads crosses 50% before its input does
    delays = surface_grid(lambda slew, load: 0.08 * slew * (load / 10e-15) ** 0.3 + 3e-12 - 0.09 * slew)
    assert min(min(row) for row in delays) < 0
    slews_out = surface_grid(lambda slew, load: 4e-12 + 0.3 * slew + 2e3 * load * 1e-9)
    model = arcs.EdgeModel(found, "rise", SLEWS, LOADS, delays, slews_out)
    assert model.delay(SLEWS, LOADS) == pytest.approx(np.array(delays), rel=1e-9, abs=1e-18)
    with pytest.raises(arcs.ArcError, match="positive"):
        arcs.Surface(SLEWS, LOADS, delays)


def test_ratio_shares_and_the_model_gate():
    # 4.6% at a 100 ps point is past the model's 4.5%, and 0.9% is past the table's 0.5%
    assert stage.ratios(104.6e-12, 100e-12, arcs.MODEL_SHARE) > 1
    assert stage.ratios(104.4e-12, 100e-12, arcs.MODEL_SHARE) < 1
    assert stage.ratios(100.9e-12, 100e-12, arcs.TABLE_SHARE) > 1
    assert stage.ratios(10.19e-12, 10e-12, arcs.TABLE_SHARE) < 1
    assert stage.ratios(10.21e-12, 10e-12, arcs.TABLE_SHARE) > 1


@pytest.mark.parametrize("share, measured, allowance", [
    ("model", 100, 4.5), ("model", 10, 1.8), ("table", 100, 0.5), ("table", 10, 0.2)])
def test_ratio_just_inside_and_just_past_each_share_and_floor(share, measured, allowance):
    # 4.5% and 0.5% of 100 ps; at 10 ps the floors of 1.8 and 0.2 ps lie above 4.5% and 0.5% (0.45 and 0.05 ps)
    share = {"model": arcs.MODEL_SHARE, "table": arcs.TABLE_SHARE}[share]
    assert stage.ratios((measured + allowance - 0.01) * 1e-12, measured * 1e-12, share) < 1
    assert stage.ratios((measured + allowance + 0.01) * 1e-12, measured * 1e-12, share) > 1


def result(model_ratio, table_ratio):
    entry = {"quantity": "delay", "edge": "fall", "slew": 320e-12, "load": 0.72e-15, "measured": 100e-12,
             "predicted": 100e-12 * (1 + 0.045 * model_ratio), "ratio": model_ratio, "side": "B=1", "pin": "A"}
    table = {"slew": 240e-12, "load": 1.08e-15, "measured": 80e-12, "predicted": 80e-12 * (1 + 0.005 * table_ratio),
             "ratio": table_ratio, "pin": "A", "table": "cell_fall"}
    return {"model_worst": entry, "table_worst": table, "worst_ratio": max(model_ratio, table_ratio),
            "most_points": arcs.MOST_POINTS}


def test_model_and_table_misses_leave_the_cell_out():
    kit = [cells.load(name, "R", SUBCIRCUITS) for name in ("INVx2", "INVx8", "NAND2xp5", "NOR3xp33")]
    # model 4.6% off with its table 0.9% off the model, then a model within its share and a table 0.9% off
    for model_ratio, table_ratio in ((4.6 / 4.5, 0.9 / 0.5), (0.2, 0.9 / 0.5), (4.6 / 4.5, 0.2)):
        results = {"INVx2": result(0.1, 0.5), "INVx8": result(0.1, 0.5), "NAND2xp5": result(0.1, 0.5),
                   "NOR3xp33": result(model_ratio, table_ratio)}
        kept, left_out, corner = library.decide(kit, results, "R")
        assert "NOR3xp33" in left_out and [cell.name for cell in kept] == ["INVx2", "INVx8", "NAND2xp5"]
        # the inverters and NAND2xp5 give abc two cell classes
        assert corner.startswith("fewer than 3 functions remain for abc")
        assert pending.ARC_ERROR.search(corner)
    results["NAND2xp5"], results["NOR3xp33"] = result(1.02, 0.2), result(0.1, 0.5)
    assert library.decide(kit, results, "R")[2].startswith("NAND2xp5 left out, and abc's mapper needs a NAND2")


@pytest.mark.parametrize("ratio, kept", [(0.99, True), (1.0, True), (1.01, False)])
def test_cell_at_its_share_is_kept_and_just_past_it_left_out(ratio, kept):
    kit = [cells.load(name, "R", SUBCIRCUITS) for name in ("INVx2", "INVx8", "NAND2xp5", "NOR3xp33")]
    results = {"INVx2": result(0.1, 0.5), "INVx8": result(0.1, 0.5), "NAND2xp5": result(0.1, 0.5),
               "NOR3xp33": result(ratio, 0.5)}
    assert ("NOR3xp33" in library.decide(kit, results, "R")[1]) is not kept


def test_inverter_miss_leaves_the_corner_out():
    kit = [cells.load(name, "R", SUBCIRCUITS) for name in ("INVx2", "INVx8", "NAND2xp5", "NOR3xp33")]
    results = {"INVx2": result(1.2, 0.5), "INVx8": result(0.1, 0.5), "NAND2xp5": result(0.1, 0.5),
               "NOR3xp33": result(0.1, 0.5)}
    kept, left_out, corner = library.decide(kit, results, "R")
    assert list(left_out) == ["INVx2"] and corner.startswith("INVx2 left out")
    assert "+5.40% at 320 ps, 0.72 fF" in corner
    results["INVx2"] = result(0.1, 0.5)
    assert library.decide(kit, results, "R") == (kit, {}, None)
    # a second inverter keeps three functions
    results["INVx8"] = result(1.01, 0.5)
    assert library.decide(kit, results, "R")[2] is None


def test_worst_entry_in_either_order():
    entries = [{"ratio": 0.4}, {"ratio": 0.9}]
    assert arcs.worst_entry(entries)["ratio"] == 0.9 and arcs.worst_entry(entries[::-1])["ratio"] == 0.9
    with pytest.raises(arcs.ArcError):
        arcs.worst_entry([])


def test_side_state_condition():
    aoi = cells.load("AOI22xp5", "R", SUBCIRCUITS)
    state = aoi.side_states()["A1"][0]
    assert state.label == "A2=1 B2=0 B1=0"
    assert arcs.when(state) == "A2 * !B2 * !B1" and arcs.sdf_condition(state) == "A2 & ~B2 & ~B1"


def test_refinement_adds_midpoints_until_the_table_holds():
    def function(slews, loads):
        slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
        return 5e-12 + 0.4 * slews[:, None] ** 1.5 / 320e-12 ** 0.5 + 2e3 * loads[None, :] ** 0.7 * 1e-12 / 1e-15 ** 0.7 / 2e3

    index_1, index_2, values, worst = arcs.refine(function, SLEWS, LOADS)
    assert worst["ratio"] <= 1 and len(index_1) > 7 and set(SLEWS) <= set(index_1) and set(LOADS) <= set(index_2)
    assert np.asarray(values).shape == (len(index_1), len(index_2))
    dense_slews, dense_loads = arcs.dense(SLEWS), arcs.dense(LOADS)
    table = liberty.bilinear(index_1, index_2, values, dense_slews, dense_loads)
    assert stage.ratios(table, function(dense_slews, dense_loads), arcs.TABLE_SHARE).max() <= 1
    # with no room for a point, the miss is returned for the caller to judge
    _, _, _, capped = arcs.refine(function, SLEWS, LOADS, most=7)
    assert capped["ratio"] > 1


@pytest.mark.ngspice
def test_nand2_sl_tt_fall_arc_with_negative_delays_fits_within_2ps(tmp_path):
    variant = kit_context(tmp_path, "SL", "tt", names=["NAND2xp5"])
    with open(variant.netlist) as handle:
        nand = cells.load("NAND2xp5", "SL", handle.read())
    state = nand.side_states()["A"][0]
    slews, loads = arcs.axes(variant.conditions, nand.drive)
    runs, _ = arcs.run_arcs(variant, [(nand, state, arcs.effort_guess(3e-12, 0.3e-15), arcs.training_points(slews, loads))])
    model = arcs.fit_edge(variant.conditions, state, "fall", slews, loads, runs, "NAND2xp5")

    checks = [(320e-12, 0.36e-15), (320e-12, 0.72e-15), (160e-12, 0.36e-15)]
    fresh, _ = arcs.run_arcs(variant, [(nand, state, arcs.effort_guess(3e-12, 0.3e-15), checks)], "check")
    measured = [fresh[("NAND2xp5", "A", "B=1", slew, load)].fall.delay for slew, load in checks]
    assert measured[0] < 0
    for (slew, load), value in zip(checks, measured):
        assert abs(model.delay([slew], [load])[0, 0] - value) < 2e-12


@pytest.mark.ngspice
def test_inverter_at_ss_with_the_slowest_input_and_largest_load_returns_every_measure(tmp_path):
    variant = kit_context(tmp_path, "R", "ss", names=["INVx2"])
    with open(variant.netlist) as handle:
        inverter = cells.load("INVx2", "R", handle.read())
    state = inverter.side_states()["A"][0]
    slews, loads = arcs.axes(variant.conditions, inverter.drive)
    # a tau guess of 1 ps is far too short at ss, so the window must double
    runs, usage = arcs.run_arcs(variant, [(inverter, state, arcs.effort_guess(1e-12, 1.17e-15), [(slews[-1], loads[-1])])])
    point = runs[("INVx2", "A", "none", slews[-1], loads[-1])]
    assert usage[("INVx2", "A", "none")]["transients"] > 1
    for edge in (point.rise, point.fall):
        assert 100e-12 < edge.delay < 1e-9 and 100e-12 < edge.slew < 2e-9


def test_surface_off_the_grid_and_in_the_last_interval():
    # a cubic in log slew and log load lies in the spline's own space, so the surface must give it back
    def cubic(slew, load):
        x, y = np.log(slew / 1e-12), np.log(load / 1e-15)
        return np.exp(0.01 * x ** 3 - 0.05 * x ** 2 + 0.3 * x + 0.02 * y ** 3 + 0.1 * x * y + 1.0) * 1e-12

    values = [[cubic(slew, load) for load in LOADS] for slew in SLEWS]
    assert len({values[0][0], values[0][-1], values[-1][0], values[-1][-1]}) == 4
    surface = arcs.Surface(SLEWS, LOADS, values)
    for slew, load in ((250e-12, 70e-15), (7e-12, 2e-15), (250e-12, 2e-15)):
        assert surface([slew], [load])[0, 0] == pytest.approx(cubic(slew, load), rel=1e-9, abs=0)
    model = arcs.EdgeModel(header(), "rise", SLEWS, LOADS,
                           [[value - arcs.input_offset(header(), slew, "rise") for value in row]
                            for slew, row in zip(SLEWS, values)], values)
    # 250 ps at 10 to 90% is a 312.5 ps ramp, which crosses 50% after 156.25 ps
    assert model.delay([250e-12], [70e-15])[0, 0] == pytest.approx(cubic(250e-12, 70e-15) - 156.25e-12, rel=1e-9, abs=0)


def test_read_point_marks_an_edge_that_crossed_a_threshold_twice():
    found = header()
    state = cells.load("INVx2", "R", SUBCIRCUITS).side_states()["A"][0]
    point = arcs.arc_point(found, 20e-12, 1e-15, 200e-12)
    values = edge_values(22.5e-12, 30e-12, 40e-12, 24e-12, 247.5e-12, 260e-12, 252e-12, 270e-12)
    values["upper_first_again"] = 26e-12
    rise, fall = arcs.read_point(found, state, point, values)
    assert fall.glitch and not rise.glitch
    values["upper_first_again"], values["out_second_again"] = 0.0, 262e-12
    rise, fall = arcs.read_point(found, state, point, values)
    assert rise.glitch and not fall.glitch


def glitch_cell():
    return cells.Cell("GLITCHx1", "Y", "A", 1.0, ("A",), ("VSS", "VDD", "A", "Y"))


@pytest.mark.ngspice
def test_deck_times_the_final_transition_of_a_glitching_output(tmp_path):
    found = header()
    netlist = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "glitch_output.sp")
    variant = dataclasses.replace(kit_context(tmp_path, "R", "tt"), netlist=netlist)
    cell = glitch_cell()
    state = cell.side_states()["A"][0]
    # a 20 ps slew is a 25 ps ramp, so the input crosses 50% at 22.5 ps and, from 235 ps, at 247.5 ps
    point = arcs.arc_point(found, 20e-12, 1e-15, 200e-12)
    session = simulate.Session("glitch", arcs.render_arc(variant, cell, state, [point]), [netlist],
                               {0: arcs.MEASURES + arcs.AGAIN}, simulate.osdi_module())
    simulate.run_session(session, str(tmp_path / "runs"))
    rise, fall = arcs.read_point(found, state, point, session.results[0])

    # rise from 30 to 50 ps: 10, 50 and 90% at 32, 40 and 48 ps
    assert rise.delay == pytest.approx(17.5e-12, abs=0.01e-12) and rise.slew == pytest.approx(16e-12, abs=0.01e-12)
    assert not rise.glitch
    # the final fall runs from 0.735 V at 270 ps to 0 at 290 ps, after a dip to 0.6 V that passed 90% at 254.2 ps
    at = lambda volts: 270e-12 + 20e-12 * (0.735 - volts) / 0.735
    assert fall.delay == pytest.approx(at(0.35) - 247.5e-12, abs=0.01e-12)
    assert fall.slew == pytest.approx(at(0.07) - at(0.63), abs=0.01e-12)
    assert fall.glitch


def kit_cell(tmp_path, flavour, corner, name):
    """a context on the netlist of one kit cell, and the cell"""
    variant = kit_context(tmp_path, flavour, corner, names=[name])
    with open(variant.netlist) as handle:
        return variant, cells.load(name, flavour, handle.read())


@pytest.mark.ngspice
def test_xnor2_r_ss_fall_slew_after_its_glitch_matches_an_own_deck(tmp_path):
    variant, xnor = kit_cell(tmp_path, "R", "ss", "XNOR2xp5")
    found = variant.conditions
    state = next(state for state in xnor.side_states()["B"] if state.label == "A=1")
    slew, load = 5e-12, 0.36e-15
    runs, _ = arcs.run_arcs(variant, [(xnor, state, arcs.effort_guess(5e-12, 0.5e-15), [(slew, load)])])
    project = runs[("XNOR2xp5", "B", "A=1", slew, load)].fall
    assert project.glitch

    # own deck: the same ramp and load, the waveform written out and its last crossings found here
    supply = found.supply
    ramp = arcs.ramp(found, slew, "fall")
    deck = "\n".join([
        "* xnor2 fall after a glitch", variant.header, f".include {variant.netlist}",
        f"vdd vdd 0 {supply}",
        f"vb b 0 pwl(0 0 10p 0 {10e-12 + ramp} {supply} 300p {supply} {300e-12 + ramp} 0)",
        "xdut 0 vdd vdd b y XNOR2xp5_ASAP7_75t_R", f"cload y 0 {load}",
        ".control", "option reltol=1e-5", "tran 0.05p 600p 0 0.1p", "wrdata wave.txt v(y)", ".endc", ".end", ""])
    (tmp_path / "own").mkdir()
    (tmp_path / "own" / ".spiceinit").write_text(f"set num_threads=1\nosdi {simulate.osdi_module()}\n")
    (tmp_path / "own" / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path / "own", check=True, capture_output=True)
    data = np.loadtxt(tmp_path / "own" / "wave.txt")
    time, volts = data[:, 0], data[:, 1]
    after = time >= 300e-12

    def last_fall(level):
        above = volts[:-1] >= level
        below = volts[1:] < level
        index = np.nonzero(above & below & after[:-1])[0][-1]
        share = (volts[index] - level) / (volts[index] - volts[index + 1])
        return time[index] + share * (time[index + 1] - time[index])

    own = (last_fall(found.slew_lower_fall * supply) - last_fall(found.slew_upper_fall * supply)) / found.slew_derate
    print(f"fall slew {project.slew * 1e12:.3f} ps, own deck {own * 1e12:.3f} ps")
    assert project.slew == pytest.approx(own, rel=0.02)


def synthetic_runs(cell, pin, slews, loads, delay_factors, slew_factors):
    """runs of every side state of a pin on plain surfaces, each state and edge scaled by its own factor"""
    def delay(slew, load):
        return 3e-12 + 0.2 * slew + 1.5e3 * load

    def transition(slew, load):
        return 4e-12 + 0.1 * slew + 3e3 * load

    runs = {}
    for index, state in enumerate(cell.side_states()[pin]):
        for slew, load in arcs.training_points(slews, loads) + arcs.unseen_points(slews, loads):
            edges = {output: arcs.Edge(delay(slew, load) * delay_factors[output][index],
                                       transition(slew, load) * slew_factors[output][index]) for output in arcs.EDGES}
            runs[(cell.name, pin, state.label, slew, load)] = arcs.ArcPoint(slew, load, edges["rise"], edges["fall"],
                                                                           1e-9)
    return runs, delay, transition


def test_aoi22_group_without_when_holds_the_slowest_state_of_each_edge():
    found = header()
    aoi = cells.load("AOI22xp5", "R", SUBCIRCUITS)
    slews, loads = arcs.axes(found, aoi.drive)
    # the second state is slowest rising and the third falling, and neither has the largest slew of its edge
    runs, delay, transition = synthetic_runs(aoi, "A1", slews, loads, {"rise": (1.0, 1.3, 1.1), "fall": (1.0, 1.1, 1.2)},
                                             {"rise": (1.2, 0.9, 1.1), "fall": (1.3, 1.1, 0.8)})
    groups = arcs.pin_groups(found, aoi, "A1", slews, loads, runs, liberty.Table)
    assert [group["when"] for group in groups] == ["A2 * !B2 * !B1", "A2 * !B2 * B1", "A2 * B2 * !B1", None]
    slowest = groups[-1]
    assert slowest["side"] == arcs.SLOWEST and slowest["sdf_cond"] is None and slowest["sense"] == "negative_unate"
    tables = slowest["tables"]
    for slew, load in ((slews[1], loads[2]), (slews[5], loads[4])):
        def entry(name):
            table = tables[name]
            return liberty.bilinear(table.index_1, table.index_2, table.values, [slew], [load])[0, 0]

        assert entry("cell_rise") == pytest.approx(1.3 * delay(slew, load), rel=1e-6)
        assert entry("rise_transition") == pytest.approx(0.9 * transition(slew, load), rel=1e-6)
        assert entry("cell_fall") == pytest.approx(1.2 * delay(slew, load), rel=1e-6)
        assert entry("fall_transition") == pytest.approx(0.8 * transition(slew, load), rel=1e-6)
    # the centres judge the group against the slowest state that ngspice gave there
    factor = {("rise", "delay"): 1.3, ("rise", "slew"): 0.9, ("fall", "delay"): 1.2, ("fall", "slew"): 0.8}
    for entry in slowest["model_points"]:
        surface = delay if entry["quantity"] == "delay" else transition
        assert entry["measured"] == pytest.approx(factor[(entry["edge"], entry["quantity"])]
                                                  * surface(entry["slew"], entry["load"]), rel=1e-12)


def test_xnor2_states_of_opposite_sense_get_no_group_without_when():
    found = header()
    xnor = cells.load("XNOR2xp5", "R", SUBCIRCUITS)
    slews, loads = arcs.axes(found, xnor.drive)
    runs, _, _ = synthetic_runs(xnor, "A", slews, loads, {"rise": (1.0, 1.1), "fall": (1.1, 1.0)},
                                {"rise": (1.0, 1.0), "fall": (1.0, 1.0)})
    groups = arcs.pin_groups(found, xnor, "A", slews, loads, runs, liberty.Table)
    assert [group["when"] for group in groups] == ["!B", "B"]
    assert {group["sense"] for group in groups} == {"positive_unate", "negative_unate"}


def test_slowest_edge_in_either_order():
    quick, slow = arcs.Edge(10e-12, 30e-12), arcs.Edge(12e-12, 20e-12)
    assert arcs.slowest_edge([quick, slow]) == slow and arcs.slowest_edge([slow, quick]) == slow
    with pytest.raises(arcs.ArcError):
        arcs.slowest_edge([])


class Plain:
    """an edge model of plain surfaces in slew (s) and load (F)"""

    def __init__(self, delay, slew):
        self.delay_of, self.slew_of = delay, slew

    def delay(self, slews, loads):
        slews, loads = np.meshgrid(np.asarray(slews, dtype=float), np.asarray(loads, dtype=float), indexing="ij")
        return self.delay_of(slews, loads)

    def slew(self, slews, loads):
        slews, loads = np.meshgrid(np.asarray(slews, dtype=float), np.asarray(loads, dtype=float), indexing="ij")
        return self.slew_of(slews, loads)


def test_slowest_picks_the_largest_delay_and_its_own_slew_in_either_order():
    first = Plain(lambda slew, load: 100e-12 + 0 * slew, lambda slew, load: 20e-12 + 0 * slew)
    slow = Plain(lambda slew, load: 101e-12 + 0 * slew, lambda slew, load: 25e-12 + 0 * slew)
    quick = Plain(lambda slew, load: 90e-12 + 0 * slew, lambda slew, load: 40e-12 + 0 * slew)
    for order in ([slow, first, quick], [quick, first, slow]):
        slowest = arcs.Slowest(order)
        assert slowest.delay([10e-12], [1e-15])[0, 0] == pytest.approx(101e-12, rel=1e-12)
        assert slowest.slew([10e-12], [1e-15])[0, 0] == pytest.approx(25e-12, rel=1e-12)
    with pytest.raises(arcs.ArcError):
        arcs.Slowest([])


def crossing_runs(cell, slews, loads):
    """runs of every side state of AOI22xp5 on plain surfaces; on B2 two states' delays cross at a 171 ps input
    slew at the smallest load, and their slews are 10% apart"""
    runs, usage = {}, {}
    for pin, states in cell.side_states().items():
        for index, state in enumerate(states):
            usage[(cell.name, pin, state.label)] = {"transients": 85, "cpu_seconds": 1.0}
            for slew, load in arcs.training_points(slews, loads) + arcs.unseen_points(slews, loads):
                delay = 10e-12 + 0.10 * slew + 2e3 * load + index * 1e-12
                transition = 8e-12 + 0.2 * slew + 3e3 * load
                if pin == "B2" and index == 1:
                    delay = 11e-12 + 0.089 * slew + 0.88e-12 + 2.022e3 * load
                elif pin == "B2":
                    delay, transition = 10e-12 + 0.10 * slew + 2e3 * load - index * 1e-12, 0.9 * transition
                edge = arcs.Edge(delay, transition)
                runs[(cell.name, pin, state.label, slew, load)] = arcs.ArcPoint(slew, load, edge, edge, 1e-9)
    return runs, usage


def test_slowest_group_with_a_slew_step_is_left_out_and_the_cell_kept():
    found = header()
    aoi = cells.load("AOI22xp5", "R", SUBCIRCUITS)
    slews, loads = arcs.axes(found, aoi.drive)
    runs, usage = crossing_runs(aoi, slews, loads)
    result = arcs.cell_result(found, aoi, slews, loads, runs, usage, liberty.Table)
    # the slowest state's slew steps by 10% where the delays cross, which no table holds within its share
    assert [group["pin"] for group in result["left_out_groups"]] == ["B2"]
    missed = result["left_out_groups"][0]
    assert missed["worst_ratio"] > 1 and missed["table_worst"]["table"].endswith("_transition")
    assert [(group["pin"], group["side"]) for group in result["groups"] if group["when"] is None] == \
        [("A1", arcs.SLOWEST), ("A2", arcs.SLOWEST), ("B1", arcs.SLOWEST)]
    assert len([group for group in result["groups"] if group["when"] is not None]) == 12
    assert result["worst_ratio"] <= 1


def sample_runs(delay, slew, key=("INVx2", "A", "none", 20e-12, 1e-15)):
    edge = arcs.Edge(delay, slew)
    return {key: arcs.ArcPoint(key[3], key[4], edge, edge, 400e-12)}


@pytest.mark.parametrize("moved, fails", [(0.099e-12, False), (0.101e-12, True), (-0.101e-12, True)])
def test_settings_check_fails_a_point_that_moves_past_the_bound(monkeypatch, moved, fails):
    # 0.1% of a 100 ps delay is 0.1 ps; the 3 ps slew sits on the 0.05 ps floor and stays put
    runs = sample_runs(100e-12, 3e-12)
    tighter = sample_runs(100e-12 + moved, 3e-12)
    monkeypatch.setattr(arcs, "run_arcs", lambda *arguments, **keywords: (tighter, {"x": {"cpu_seconds": 2.0}}))
    context = dataclasses.replace(fake_context(), flavour="R")
    if fails:
        with pytest.raises(arcs.ArcError, match="moved .* at tighter settings"):
            arcs.settings_check(context, [], runs)
    else:
        check = arcs.settings_check(context, [], runs)
        assert check["worst"]["quantity"] == "delay" and check["worst"]["ratio"] == pytest.approx(0.099 / 0.100099, rel=1e-6)
        assert check["points"] == 1 and check["cpu_seconds"] == 2.0


def test_settings_check_floor_holds_a_small_slew_to_0p05_ps(monkeypatch):
    runs = sample_runs(100e-12, 3e-12)
    for moved, fails in ((0.049e-12, False), (0.051e-12, True)):
        tighter = sample_runs(100e-12, 3e-12 - moved)
        monkeypatch.setattr(arcs, "run_arcs", lambda *arguments, **keywords: (tighter, {}))
        if fails:
            with pytest.raises(arcs.ArcError, match="slew moved"):
                arcs.settings_check(fake_context(), [], runs)
        else:
            assert arcs.settings_check(fake_context(), [], runs)["worst"]["quantity"] == "slew"


def test_settings_entries_take_the_larger_move_in_either_order():
    small, large = ("INVx2", "A", "none", 20e-12, 1e-15), ("INVx2", "A", "none", 40e-12, 1e-15)
    runs = {**sample_runs(100e-12, 50e-12, small), **sample_runs(100e-12, 50e-12, large)}
    for order in ((small, large), (large, small)):
        tighter = {}
        for key in order:
            tighter.update(sample_runs(100e-12 + (0.08e-12 if key == large else 0.02e-12), 50e-12, key))
        worst = arcs.worst_entry(arcs.settings_entries(runs, tighter))
        assert worst["slew"] == 40e-12 and worst["ratio"] == pytest.approx(0.08 / 0.10008, rel=1e-6)


def test_settings_entries_fail_on_a_point_the_first_run_lacks():
    with pytest.raises(arcs.ArcError, match="no first run"):
        arcs.settings_entries({}, sample_runs(100e-12, 50e-12))


def test_settings_sample_takes_the_grid_corners_and_middle_of_each_first_state():
    inverter = cells.load("INVx2", "R", SUBCIRCUITS)
    aoi = cells.load("AOI22xp5", "R", SUBCIRCUITS)
    grids = {"INVx2": (SLEWS, LOADS), "AOI22xp5": (SLEWS, LOADS)}
    jobs = arcs.settings_sample([inverter, aoi], grids, arcs.effort_guesses([inverter, aoi], 3e-12, 1.2e-15))
    assert [(cell.name, state.pin, state.label) for cell, state, _, _ in jobs] == [
        ("INVx2", "A", "none"), ("AOI22xp5", "A1", aoi.side_states()["A1"][0].label)]
    assert jobs[0][3] == [(SLEWS[0], LOADS[0]), (SLEWS[0], LOADS[-1]), (SLEWS[-1], LOADS[0]),
                          (SLEWS[-1], LOADS[-1]), (SLEWS[3], LOADS[3])]
    assert jobs[1][2](1e-15) == pytest.approx(arcs.guess_delay(3e-12, 1.2e-15 * 0.5 / 2, 1e-15), rel=1e-12)


class Stepped:
    """stands in for ngspice in the arc deck: a falling first edge whose window took a quarter of the steps"""

    def __call__(self, sessions, run_root, cache_folder=None, jobs=None, label=""):
        for session in sessions:
            seconds = [float(value) for value in re.findall(r"alterparam tsecond=(\S+)", session.deck)]
            session.results = {}
            for position, second in enumerate(seconds):
                session.results[position] = {
                    **edge_values(22.5e-12, 30e-12, 40e-12, 24e-12, second + 12.5e-12, second + 20e-12,
                                  second + 12e-12, second + 28e-12),
                    "steps_all": 400.0, "steps_first": 100.0}
            session.cpu_seconds = 4.0 * len(seconds)
        return sessions


def test_arc_cpu_time_is_shared_between_the_edges_by_their_steps(monkeypatch):
    monkeypatch.setattr(arcs.simulate, "run_sessions", Stepped())
    monkeypatch.setattr(arcs.simulate, "osdi_module", lambda: "module.osdi")
    variant = dataclasses.replace(fake_context(), conditions=header())
    inverter = cells.load("INVx2", "R", SUBCIRCUITS)
    state = inverter.side_states()["A"][0]
    _, usage = arcs.run_arcs(variant, [(inverter, state, arcs.effort_guess(3e-12, 1.2e-15), [(20e-12, 1e-15), (40e-12, 1e-15)])])
    spent = usage[("INVx2", "A", "none")]
    # the input rises first, so the inverter's first output edge falls: a quarter of 8 s
    assert spent["transients"] == 2 and spent["cpu_seconds"] == pytest.approx(8.0)
    assert spent["cpu_fall"] == pytest.approx(2.0) and spent["cpu_rise"] == pytest.approx(6.0)


@pytest.mark.ngspice
def test_point_gives_the_same_values_alone_and_in_a_session_and_counts_its_steps(tmp_path):
    variant, inverter = kit_cell(tmp_path, "R", "tt", "INVx2")
    found = variant.conditions
    state = inverter.side_states()["A"][0]
    points = [arcs.arc_point(found, slew, 1.44e-15, 60e-12) for slew in (10e-12, 20e-12, 40e-12)]
    measures = arcs.MEASURES + arcs.AGAIN + arcs.STEPS
    together = simulate.Session("together", arcs.render_arc(variant, inverter, state, points), list(variant.inputs),
                                {index: measures for index in range(3)}, simulate.osdi_module())
    alone = simulate.Session("alone", arcs.render_arc(variant, inverter, state, points[1:2]), list(variant.inputs),
                             {0: measures}, simulate.osdi_module())
    simulate.run_sessions([together, alone], str(tmp_path / "runs"))
    assert alone.results[0] == together.results[1]

    # the step is bound at 0.5 ps over the whole run, so a step count by hand: stop over the step, and the first
    # window's share of it
    point, values = points[1], alone.results[0]
    assert point["max_step"] == 0.5e-12
    assert point["stop"] / point["max_step"] <= values["steps_all"] <= 1.1 * point["stop"] / point["max_step"]
    assert values["steps_first"] / values["steps_all"] == pytest.approx(point["second"] / point["stop"], abs=0.03)


@pytest.mark.ngspice
def test_reset_drops_an_option_set_in_control_and_keeps_a_dot_options_line(tmp_path):
    # the temperature ngspice reports tells which option held through reset
    body = "* options and reset\nv1 a 0 1\nr1 a 0 1k\n{line}.control\n{command}reset\nop\n.endc\n.end\n"
    temperatures = []
    for name, line, command in (("control", "", "option temp=80\n"), ("netlist", ".options temp=80\n", "")):
        folder = simulate.run_folder(str(tmp_path), name, body.format(line=line, command=command),
                                     simulate.osdi_module())
        status, output, log, _ = simulate.run_ngspice(folder)
        assert status == 0
        temperatures.append(float(re.search(r"Doing analysis at TEMP = (\S+)", log).group(1)))
    assert temperatures == [27.0, 80.0]


def test_decks_that_reset_set_their_options_on_a_dot_options_line():
    for name in ("arc", "chain", "ring", "effort"):
        with open(os.path.join(simulate.DECK_FOLDER, f"{name}.sp")) as handle:
            text = handle.read()
        netlist, control = text.split("\n.control\n")
        assert "reset" in control and ".options reltol={{ reltol }}" in netlist
        assert not re.search(r"^option ", control, re.MULTILINE)


@pytest.mark.ngspice
def test_slew_is_measured_at_the_header_thresholds_on_a_pwl_output(tmp_path):
    fixture = os.path.join(os.path.dirname(os.path.abspath(__file__)), "fixtures",
                           "sky130_fd_sc_hd__ss_100C_1v60.header.lib")
    found = conditions.read_header(fixture, "sky130hd", "ss_100C_1v60", power="VPWR")
    assert (found.slew_lower_fall, found.slew_upper_fall, found.supply) == (0.2, 0.8, 1.6)
    netlist = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "pwl_output_sky130.sp")
    variant = context.Context("sky130hd", "ss_100C_1v60", found, "* the output is a source and needs no models",
                              netlist, (netlist,), "sky130_fd_sc_hd__pwl_1", str(tmp_path / "runs"), None, 1,
                              kits.SKY130HD)
    cell = cells.Cell("pwl_1", "Y", "!A", 1.0, ("A",), ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                      tuple(kits.SKY130HD.rails.items()))
    state = cell.side_states()["A"][0]
    point = arcs.arc_point(found, 0.1e-9, 1e-15, 2e-9, steps=kits.SKY130HD.arc_steps)
    session = variant.session("pwl", arcs.render_arc(variant, cell, state, [point]), {0: arcs.MEASURES + arcs.AGAIN})
    simulate.run_session(session, variant.run_root)
    rise, fall = arcs.read_point(found, state, point, session.results[0])

    # fall: 80% (1.28 V) at 100 + 0.32 / 8 mV/ps = 140 ps, 20% (0.32 V) at 200 + 0.48 / 2 mV/ps = 440 ps; the 0.1 ns
    # input is a 166.67 ps ramp from 10 ps, which crosses 50% at 93.33 ps, and the output's 50% is at 200 ps
    assert fall.slew == pytest.approx(300e-12, abs=0.01e-12)
    assert fall.delay == pytest.approx(200e-12 - (10e-12 + 0.5e-9 / 6), abs=0.01e-12)
    # rise: 20% at 2300 + 0.32 / 4 mV/ps = 2380 ps, 80% at 2400 + 0.88 / 12 mV/ps = 2473.33 ps
    assert rise.slew == pytest.approx(280e-12 / 3, abs=0.01e-12)
