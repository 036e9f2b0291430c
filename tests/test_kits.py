import os

import pytest

from obringdelay import arcs, cells, conditions, context, extraction, kits, models, simulate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
MODELS = os.path.join(CASES, "kits_models", "kits_models.lib")
HEADER = os.path.join(ROOT, "tests", "fixtures", "sky130_fd_sc_hd__ss_100C_1v60.header.lib")
INVERTERS = os.path.join(CASES, "kits_sky130_inverters.sp")
CORNER = "ss_100C_1v60"
PS, FF = 1e-12, 1e-15


def sky130_header():
    return conditions.read_header(HEADER, "sky130hd", CORNER, power="VPWR")


def sky130_cells(*names):
    with open(INVERTERS) as handle:
        text = handle.read()
    return [cells.load(name, "sky130hd", text) for name in names]


def header_context(found, header, netlist, folder):
    return context.Context("sky130hd", CORNER, found, header, netlist, (netlist,), "sky130_fd_sc_hd__inv_1",
                           str(folder / "runs"), None, 1, kits.SKY130HD)


# kit lookup

def test_flavour_finds_its_kit_and_an_unknown_one_is_named():
    assert kits.for_flavour("R") is kits.ASAP7
    assert kits.for_flavour("sky130hd") is kits.SKY130HD
    with pytest.raises(kits.KitError, match="'nokit'"):
        kits.for_flavour("nokit")


def test_variants_of_both_kits_split_into_flavour_and_corner():
    assert kits.split_variant("R-ss") == ("R", "ss")
    assert kits.split_variant("sky130hd-ss_100C_1v60") == ("sky130hd", "ss_100C_1v60")
    with pytest.raises(kits.KitError, match="unknown flavour nokit"):
        kits.split_variant("nokit-tt")
    with pytest.raises(kits.KitError, match="unknown corner ss; the corners of sky130hd"):
        kits.split_variant("sky130hd-ss")
    with pytest.raises(kits.KitError, match="expected FLAVOUR-CORNER"):
        kits.split_variant("sky130hd")


def test_sky130_corner_gives_its_process():
    assert kits.SKY130HD.process("ss_100C_1v60") == "ss"
    assert kits.SKY130HD.process("ff_n40C_1v95") == "ff"
    with pytest.raises(kits.KitError, match="corner 'ss' is not one of"):
        kits.SKY130HD.process("ss")


def test_cell_names_and_drives_of_both_kits():
    assert kits.ASAP7.cell_name("NAND2xp5", "R") == "NAND2xp5_ASAP7_75t_R"
    assert kits.SKY130HD.cell_name("inv_16", "sky130hd") == "sky130_fd_sc_hd__inv_16"
    assert kits.SKY130HD.drive("inv_16") == 16
    assert kits.SKY130HD.drive("sky130_fd_sc_hd__inv_1") == 1
    assert kits.ASAP7.drive("NAND2xp5") == 0.5
    assert kits.ASAP7.drive("INVx8") == 8
    for kit, name in ((kits.SKY130HD, "sky130_fd_sc_hd__inv"), (kits.ASAP7, "INV")):
        with pytest.raises(kits.KitError, match=f"{name}: no drive strength"):
            kit.drive(name)


@pytest.mark.parametrize("variable, lookup", [
    ("PDK_ROOT", lambda: kits.SKY130HD.header_path("sky130hd", CORNER)),
    ("FLOW_HOME", lambda: kits.ASAP7.header_path("R", "tt")),
    ("PDK_ROOT", lambda: kits.SKY130HD.model_file(CORNER)),
    ("PDK_ROOT", lambda: kits.ASAP7.model_file("tt")),
], ids=["sky130_header", "asap7_header", "sky130_models", "asap7_models"])
def test_kit_file_missing_under_an_empty_root_is_named_with_its_path(variable, lookup, tmp_path, monkeypatch):
    monkeypatch.setenv(variable, str(tmp_path))
    monkeypatch.setenv("OBRINGDELAY_BUILD", str(tmp_path / "build"))
    with pytest.raises(kits.KitError) as error:
        lookup()
    assert str(tmp_path) in str(error.value) and "found 0" in str(error.value)
    monkeypatch.delenv(variable)
    with pytest.raises(kits.KitError, match=f"{variable} is not set"):
        lookup()


# model subset

@pytest.mark.ngspice
def test_inverter_arc_on_the_model_subset_equals_the_whole_section(tmp_path, monkeypatch):
    monkeypatch.setenv("OBRINGDELAY_BUILD", str(tmp_path / "build"))
    found = sky130_header()
    netlist = extraction.extract_cell("sky130_fd_sc_hd__inv_1", str(tmp_path / "netlists"), "tt")
    with open(netlist) as handle:
        inverter = cells.load("inv_1", "sky130hd", handle.read())
    state = inverter.side_states()["A"][0]
    point = arcs.arc_point(found, 0.1e-9, 20 * FF, 2e-9, steps=kits.SKY130HD.arc_steps)

    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    subset = kits.SKY130HD.model_file(CORNER)
    assert subset.startswith(str(tmp_path / "build"))
    edges = {}
    for name, header in (("whole", f".lib {library} ss"), ("subset", f".include {subset}")):
        variant = header_context(found, f"{header}\n.temp {found.temperature:g}", netlist, tmp_path)
        session = variant.session(name, arcs.render_arc(variant, inverter, state, [point]),
                                  {0: arcs.MEASURES + arcs.AGAIN})
        simulate.run_session(session, variant.run_root)
        edges[name] = arcs.read_point(found, state, point, session.results[0])
        assert edges[name] is not None

    for whole, subset_edge in zip(edges["whole"], edges["subset"]):
        assert 10 * PS < whole.delay < 1e-9 and 10 * PS < whole.slew < 1e-9
        assert subset_edge.delay == pytest.approx(whole.delay, rel=1e-9, abs=0)
        assert subset_edge.slew == pytest.approx(whole.slew, rel=1e-9, abs=0)


def test_subset_keeps_the_parameters_and_the_named_device_alone():
    text = models.device_subset(MODELS, "sec", ("kits_nfet",))
    for line in (".param case_switch=0", ".option scale=1.0u", ".param case_tox = 4.1e-9", "+ case_vth = 0.45",
                 ".param case_mobility = 1.1", ".subckt kits_nfet d g s b w=1 l=0.15",
                 "m0 d g s b kits_nfet_model w={w} l={l}", ".ends kits_nfet"):
        assert line in text.splitlines()
    assert text.count(".subckt") == 1 and "kits_pfet" not in text
    # the legacy file and the sections around sec are left out
    assert "legacy_switch" not in text and "kits_nfet_again_model" not in text and "other_corner" not in text


def test_subset_keeps_a_parameter_whose_continuations_a_comment_splits():
    lines = models.device_subset(MODELS, "sec", ("kits_nfet",)).splitlines()
    start = lines.index(".param case_width = 1.5")
    assert lines[start:start + 3] == [".param case_width = 1.5", "+ case_length = 0.15", "+ case_ratio = 2"]


@pytest.mark.parametrize("path, section, devices, message", [
    (MODELS, "twice", ("kits_nfet",), "section twice: kits_nfet is defined 2 times"),
    (MODELS, "sec", ("kits_nfet", "kits_absent"), "section sec: kits_absent is defined 0 times"),
    (MODELS, "absent", ("kits_nfet",), "expected one section absent, found 0"),
    (os.path.join(CASES, "kits_models", "kits_models_no_endl.lib"), "sec", ("kits_nfet",), "section sec has no .endl"),
    (MODELS, "calls", ("kits_nfet",), "calls another section"),
])
def test_subset_of_a_bad_section_fails(path, section, devices, message):
    with pytest.raises(models.ModelError, match=message):
        models.device_subset(path, section, devices)


def test_subset_of_a_missing_library_fails(tmp_path):
    with pytest.raises(models.ModelError, match="cannot read the model file"):
        models.device_subset(str(tmp_path / "absent.lib"), "sec", ("kits_nfet",))


# drive load

def test_drive_load_is_the_secant_through_two_runs():
    # 3 fF + (250 - 200) ps x (1 - 3) fF / (100 - 200) ps
    load, done = arcs.drive_load([(1 * FF, 100 * PS), (3 * FF, 200 * PS)], 250 * PS, "inv_1")
    assert load == pytest.approx(4 * FF, rel=1e-12) and not done


@pytest.mark.parametrize("slew, done", [(201.98, True), (202.02, False), (198.02, True), (197.98, False)])
def test_drive_load_is_done_within_one_percent_of_the_target(slew, done):
    load, found = arcs.drive_load([(5 * FF, slew * PS), (1 * FF, 50 * PS)], 200 * PS, "inv_1")
    assert found is done
    if done:
        assert load == 5 * FF


@pytest.mark.parametrize("runs", [
    [(1 * FF, 50 * PS), (2 * FF, 150 * PS), (4 * FF, 260 * PS)],
    [(4 * FF, 260 * PS), (2 * FF, 150 * PS), (1 * FF, 50 * PS)],
    [(2 * FF, 150 * PS), (1 * FF, 50 * PS), (4 * FF, 260 * PS)],
])
def test_drive_load_takes_the_two_runs_nearest_the_target_in_any_order(runs):
    # 50 ps and 60 ps from 200 ps: 2 fF + 50 ps x 2 fF / 110 ps
    load, done = arcs.drive_load(runs, 200 * PS, "inv_1")
    assert load == pytest.approx((2 + 100 / 110) * FF, rel=1e-12) and not done


@pytest.mark.parametrize("runs, target, message", [
    ([], 200 * PS, "needs two runs"),
    ([(1 * FF, 200 * PS)], 200 * PS, "needs two runs"),
    ([(1 * FF, 100 * PS), (2 * FF, 100 * PS)], 200 * PS, "same slew or load"),
    ([(2 * FF, 150 * PS), (4 * FF, 200 * PS)], 99.5 * PS, "at a load of -"),
])
def test_drive_load_without_a_positive_step_fails(runs, target, message):
    with pytest.raises(arcs.ArcError, match=f"^inv_4: .*{message}"):
        arcs.drive_load(runs, target, "inv_4")


def test_drive_load_just_short_of_a_zero_load_is_kept():
    load, _ = arcs.drive_load([(2 * FF, 150 * PS), (4 * FF, 200 * PS)], 100.5 * PS, "inv_1")
    assert load == pytest.approx(0.02 * FF, rel=1e-9)


def test_drive_secant_that_lands_on_a_load_already_run_halves_the_bracket_instead():
    # the secant through 1 fF (150 ps) and 3 fF (250 ps) lands on 2 fF, run already at 120 ps; the tightest loads on
    # either side of 200 ps are 2 fF and 3 fF
    runs = [(1 * FF, 150 * PS), (3 * FF, 250 * PS), (2 * FF, 120 * PS)]
    for order in (runs, runs[::-1]):
        load, done = arcs.drive_load(order, 200 * PS, "inv_1")
        assert load == pytest.approx(2.5 * FF, rel=1e-12) and not done


def test_drive_secant_that_lands_on_a_load_already_run_without_a_bracket_fails_naming_the_cell():
    # the secant through 2 fF (300 ps) and 3 fF (400 ps) lands on 1 fF, run already at 500 ps, and every run lies
    # above 200 ps
    with pytest.raises(arcs.ArcError, match=r"^inv_2: the secant .* lands on 1e-15 F, which was run already"):
        arcs.drive_load([(2 * FF, 300 * PS), (3 * FF, 400 * PS), (1 * FF, 500 * PS)], 200 * PS, "inv_2")


# drive runs

class Law:
    """arc runs answered from slew(load) on the slower edge, the rise of inv_1 and the fall of inv_4"""

    def __init__(self, slow):
        self.slow = slow
        self.passes = []

    def __call__(self, variant, jobs, name="arc", settings=arcs.SETTINGS):
        self.passes.append({cell.name: [load for _, load in points] for cell, _, _, points in jobs})
        runs = {}
        for cell, state, _, points in jobs:
            for slew, load in points:
                slower = arcs.Edge(50 * PS + 0.5 * self.slow(cell, load), self.slow(cell, load))
                faster = arcs.Edge(40 * PS, 0.8 * self.slow(cell, load))
                edges = (slower, faster) if cell.name == "inv_1" else (faster, slower)
                runs[(cell.name, state.pin, state.label, slew, load)] = arcs.ArcPoint(slew, load, *edges, 4e-9)
        return runs, {}


def linear(cell, load):
    return 20 * PS + 14 * PS * (load / FF) / cell.drive


def test_drive_is_found_within_one_percent_on_a_linear_law(tmp_path, monkeypatch):
    law = Law(linear)
    monkeypatch.setattr(arcs, "run_arcs", law)
    found = sky130_header()
    lightest = 2 * FF
    drive = arcs.measure_drive(header_context(found, "* no models", "cells.sp", tmp_path),
                               sky130_cells("inv_1", "inv_4"), lightest)

    assert law.passes[0] == {"inv_1": [2 * FF, 32 * FF], "inv_4": [2 * FF, 128 * FF]}
    for name, scale in (("inv_1", 1), ("inv_4", 4)):
        record = drive[name]
        # 1.5 ns = 20 ps + 14 ps/fF x load / drive
        assert record["load"] == pytest.approx((1500 - 20) / 14 * scale * FF, rel=0.01)
        assert record["target"] == found.max_transition == pytest.approx(1.5e-9, rel=1e-12)
        assert record["slew"] == found.driver_slews[0] == pytest.approx(10 * PS, rel=1e-9)
        assert [run["load"] for run in record["runs"]][:2] == law.passes[0][name]
        last = record["runs"][-1]
        slower = last["rise_slew"] if name == "inv_1" else last["fall_slew"]
        assert slower == pytest.approx(1.5e-9, rel=0.01)


def test_drive_that_never_comes_within_one_percent_fails_naming_the_cell(tmp_path, monkeypatch):
    def jumping(cell, load):
        if cell.name == "inv_1":
            return linear(cell, load)
        return 100 * PS if load < 50 * FF else 3000 * PS

    law = Law(jumping)
    monkeypatch.setattr(arcs, "run_arcs", law)
    with pytest.raises(arcs.ArcError, match=r"after 6 passes of drive runs for inv_4$"):
        arcs.measure_drive(header_context(sky130_header(), "* no models", "cells.sp", tmp_path),
                           sky130_cells("inv_1", "inv_4"), 2 * FF)
    assert len(law.passes) == arcs.DRIVE_PASSES
    assert all(set(found) == {"inv_4"} for found in law.passes[2:])
    # the secant of 2 fF (100 ps) and 128 fF (3 ns) lands on its own earlier load again from the third pass, so
    # the interval between the runs on either side of the target is halved instead
    loads = [load for found in law.passes for load in found.get("inv_4", [])]
    assert len(loads) == len(set(loads)) == arcs.DRIVE_PASSES + 1
    assert loads[3:] == pytest.approx([(loads[0] + loads[2]) / 2, (loads[0] + 3 * loads[2]) / 4,
                                       (loads[0] + 7 * loads[2]) / 8, (3 * loads[0] + 13 * loads[2]) / 16], rel=1e-12)


# drive grids and guesses

def test_drive_grid_runs_in_seven_geometric_loads_to_the_drive_load():
    found = sky130_header()
    grids = arcs.drive_grids(found, {"inv_1": {"load": 105 * FF}, "inv_4": {"load": 420 * FF}}, 2 * FF)
    for name, load in (("inv_1", 105 * FF), ("inv_4", 420 * FF)):
        slews, loads = grids[name]
        assert slews == conditions.driver_slew_axis(found)
        assert slews[0] == pytest.approx(10 * PS, rel=1e-9) and slews[-1] == pytest.approx(1.5e-9, rel=1e-9)
        assert len(loads) == 7
        assert loads == pytest.approx([2 * FF * (load / (2 * FF)) ** (step / 6) for step in range(7)], rel=1e-12)


@pytest.mark.parametrize("load, fails", [(2 * FF, True), (2.002 * FF, False)])
def test_drive_grid_needs_a_drive_load_above_the_lightest_pin(load, fails):
    drive = {"inv_1": {"load": load}}
    if fails:
        with pytest.raises(arcs.ArcError, match="inv_1: the load of its drive"):
            arcs.drive_grids(sky130_header(), drive, 2 * FF)
    else:
        assert arcs.drive_grids(sky130_header(), drive, 2 * FF)["inv_1"][1][-1] == load


def test_drive_guess_is_the_line_through_the_slower_edge_held_above_its_least():
    # delay plus slew of the slower edge: 100 ps (rise) at 10 fF, 150 ps (fall) at 20 fF, 300 ps (rise) at 40 fF
    runs = [
        {"load": 10 * FF, "rise_delay": 60 * PS, "rise_slew": 40 * PS, "fall_delay": 50 * PS, "fall_slew": 30 * PS},
        {"load": 20 * FF, "rise_delay": 70 * PS, "rise_slew": 50 * PS, "fall_delay": 90 * PS, "fall_slew": 60 * PS},
        {"load": 40 * FF, "rise_delay": 200 * PS, "rise_slew": 100 * PS, "fall_delay": 150 * PS,
         "fall_slew": 100 * PS},
    ]
    guess = arcs.drive_guesses({"inv_1": {"runs": runs}})["inv_1"]

    # least squares: slope 3166.67 / 466.67 = 95/14 ps/fF, intercept 183.33 - 95/14 x 23.33 = 25 ps
    assert guess(30 * FF) == pytest.approx((25 + 95 / 14 * 30) * PS, rel=1e-9)
    assert guess(100 * FF) == pytest.approx((25 + 95 / 14 * 100) * PS, rel=1e-9)
    assert guess(10 * FF) == pytest.approx(100 * PS, rel=1e-9)
    assert guess(0.0) == pytest.approx(100 * PS, rel=1e-9)
