import os
import shutil
import subprocess
import tomllib

import pytest
from conftest import SUBCIRCUITS
from liberty.parser import parse_liberty

from obringdelay import arcs, cells, conditions, kits, library, liberty, params, pending

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MISS = "INVx2_ASAP7_75t_R A fall delay (none) model +5.40% at 320 ps, 0.72 fF, 1.20 of its share"


@pytest.fixture(scope="module")
def found():
    return conditions.read_conditions("R", "tt")


def kit():
    return [cells.load(name, "R", SUBCIRCUITS) for name in kits.ASAP7.cells]


def table(offset):
    slews, loads = (5e-12, 40e-12, 320e-12), (1e-15, 8e-15, 64e-15)
    return liberty.Table(slews, loads, tuple(tuple((offset + 0.3 * slew / 1e-12 + 2 * load / 1e-15 + 0.01 * slew / 1e-12
                                                    * load / 1e-15) * 1e-12 for load in loads) for slew in slews))


def result(ratio, pins):
    tables = {name: table(number) for number, name in enumerate(liberty.TABLE_KINDS)}
    entry = {"quantity": "delay", "edge": "fall", "slew": 320e-12, "load": 0.72e-15, "measured": 100e-12,
             "predicted": 100e-12 * (1 + 0.045 * ratio), "ratio": ratio, "side": "none", "pin": pins[0]}
    table_entry = {**entry, "ratio": 0.5, "table": "cell_fall"}
    return {"loads": (1e-15, 8e-15, 64e-15), "model_worst": entry, "table_worst": table_entry, "worst_ratio": ratio,
            "most_points": arcs.MOST_POINTS, "groups": [{"pin": pin, "sense": "negative_unate", "tables": tables, "when": None, "sdf_cond": None}
                       for pin in pins], "left_out_groups": []}


def capacitance(pins):
    return {pin: {"capacitance": 0.5e-15, "rise": 0.51e-15, "fall": 0.49e-15} for pin in pins}


def characterise(found, ratios):
    results = {cell.name: result(ratios.get(cell.name, 0.2), cell.inputs) for cell in kit()}
    return library.characterise_library(found, "R", "tt", kit(), results,
                                        {cell.name: capacitance(cell.inputs) for cell in kit()}, "obringdelay test")


def test_library_merged_by_make_reads_back_with_every_value(found, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    built = characterise(found, {})
    assert built == {"cells": list(kits.ASAP7.cells), "left_out": {}, "corner_left_out": "", "left_out_groups": {}}
    done = subprocess.run(["make", "-s", "-f", os.path.join(ROOT, "Makefile"), "libraries", "VARIANTS=R-tt"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    with open(library.library_path("R", "tt")) as handle:
        merged = parse_liberty(handle.read())
    names = [str(group.args[0]) for group in merged.get_groups("cell")]
    assert names == sorted(f"{name}_ASAP7_75t_R" for name in kits.ASAP7.cells)
    nand = merged.get_groups("cell", "NAND2xp5_ASAP7_75t_R")[0]
    timing = [group for pin in nand.get_groups("pin") for group in pin.get_groups("timing")][1]
    values = timing.get_groups("cell_fall")[0].get_array("values")
    assert values.flatten().tolist() == pytest.approx([value * 1e12 for row in table(2).values for value in row],
                                                      rel=1e-9)
    # the kit LEF gives NAND2xp5 a SIZE of 0.216 BY 0.27
    assert float(nand["area"]) == pytest.approx(0.216 * 0.27, rel=1e-9)
    with open(library.sample_path("R", "tt")) as handle:
        sample = parse_liberty(handle.read())
    assert [str(group.args[0]) for group in sample.get_groups("cell")] == ["INVx2_ASAP7_75t_R"]


def test_missed_cell_is_left_out_and_never_written(found, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    built = characterise(found, {"INVx8": 1.01})
    assert built["cells"] == [name for name in kits.ASAP7.cells if name != "INVx8"] and list(built["left_out"]) == ["INVx8"]
    assert sorted(os.listdir(os.path.join(library.folder("R", "tt"), "cells"))) == sorted(
        f"{name}.lib" for name in kits.ASAP7.cells if name != "INVx8")
    results = {cell.name: result(0.2, cell.inputs) for cell in kit()}
    missed = library.liberty_cell(kit()[1], "R", {**results["INVx8"], "worst_ratio": 1.01}, capacitance(["A"]), 0.1)
    with pytest.raises(liberty.LibertyError, match="not written"):
        liberty.cell_text(missed, found)


def test_corner_without_aoi22_keeps_a_library_that_abc_maps(found, tmp_path, monkeypatch, scratch):
    monkeypatch.chdir(tmp_path)
    built = characterise(found, {"AOI22xp5": 1.2})
    assert "AOI22xp5" not in built["cells"] and built["corner_left_out"] == ""
    done = subprocess.run(["make", "-s", "-f", os.path.join(ROOT, "Makefile"), "libraries", "VARIANTS=R-tt"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    mapped = map_library(tmp_path, scratch, library.library_path("R", "tt"))
    assert mapped.returncode == 0, mapped.stdout + mapped.stderr
    assert "proved equal" in mapped.stdout and "AOI22xp5" not in mapped.stdout


def map_library(folder, scratch, path, quiet=True):
    return subprocess.run(["yosys", *(["-q"] if quiet else []), "-c", os.path.join(ROOT, "synth", "map.tcl")],
                          capture_output=True, text=True,
                          env={**os.environ, "TMPDIR": scratch, "LIBERTY": path, "MAPPING_OUT": str(folder / "mapping")})


def test_corner_without_nand2_is_left_out_and_listed(found, tmp_path, monkeypatch, scratch):
    monkeypatch.chdir(tmp_path)
    built = characterise(found, {"NAND2xp5": 1.2})
    assert built["cells"] == [] and built["corner_left_out"].startswith("NAND2xp5 left out, and abc's mapper needs")
    assert not os.path.exists(library.folder("R", "tt"))
    include = tomllib.loads(library.include_text(found, "test", "R", "tt", built))
    assert library.check_listing("R-tt", include, [("plan:corner:R-tt", f"left out: {built['corner_left_out']}")]) == []

    # the same cells written anyway: abc's map command fails on them, which the rule keeps out of the mapping
    results = {cell.name: result(0.2, cell.inputs) for cell in kit()}
    written = [(cell.name, library.liberty_cell(cell, "R", results[cell.name], capacitance(cell.inputs), 0.1))
               for cell in kit() if cell.name != "NAND2xp5"]
    library.write_fragments(found, "R", "tt", written, "obringdelay test")
    done = subprocess.run(["make", "-s", "-f", os.path.join(ROOT, "Makefile"), "libraries", "VARIANTS=R-tt"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    mapped = map_library(tmp_path, scratch, library.library_path("R", "tt"), quiet=False)
    assert mapped.returncode != 0 and "equivalents of AND2 or NAND2" in mapped.stdout + mapped.stderr


def test_corner_with_two_functions_left_is_left_out_and_listed(found, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    os.makedirs(library.folder("R", "tt"))
    built = characterise(found, {"NOR3xp33": 1.2, "AOI22xp5": 1.1, "XNOR2xp5": 1.3})
    # the inverters and NAND2xp5 give abc two cell classes, so no library is written and nothing is mapped
    assert built["cells"] == [] and built["corner_left_out"].startswith("fewer than 3 functions remain for abc")
    assert not os.path.exists(library.folder("R", "tt"))
    include = tomllib.loads(library.include_text(found, "test", "R", "tt", built))
    assert "lib" not in include["corner"][0] and "rebuilt" not in include
    reason = include["models"]["no_liberty"]
    assert pending.ARC_ERROR.search(reason)
    assert library.check_listing("R-tt", include, []) != []
    assert library.check_listing("R-tt", include, [("plan:corner:R-tt", f"left out: {built['corner_left_out']}")]) == []


def test_written_corner_carries_its_library_and_sample(found):
    include = tomllib.loads(library.include_text(found, "test", "R", "tt", {"cells": ["INVx2"], "left_out": {},
                                                                         "corner_left_out": ""}))
    assert include["corner"][0]["lib"] == ["build/lib/R/tt/*.lib"]
    assert include["rebuilt"] == [{"committed": "liberty/obringdelay_INVx2_R_tt.lib",
                                   "built": "build/lib/R/tt/sample/obringdelay_INVx2_R_tt.lib"}]
    assert "models" not in include
    assert library.check_listing("R-tt", include, []) == []
    # a row for a corner whose library is written stands for nothing
    assert library.check_listing("R-tt", include, [("plan:corner:R-tt", MISS)]) != []


@pytest.mark.parametrize("reason", ["left out, see the log", "INVx2 missed by 5.40%"])
def test_corner_row_without_a_measured_error_fails(found, reason):
    include = {"corner": [{"name": "tt"}], "models": {"no_liberty": "corner left out: " + MISS}}
    assert library.check_listing("R-tt", include, [("plan:corner:R-tt", reason)]) != []
    assert library.check_listing("R-tt", include, [("plan:corner:R-tt", MISS)]) == []


def test_include_with_both_or_neither_fails():
    both = {"corner": [{"name": "tt", "lib": ["x"]}], "models": {"no_liberty": MISS}}
    assert library.check_listing("R-tt", both, [("plan:corner:R-tt", MISS)]) != []
    assert library.check_listing("R-tt", {"corner": [{"name": "tt"}]}, []) != []


def test_missing_or_garbled_include_fails(tmp_path):
    (tmp_path / "pending").write_text("plan:sta  later\n")
    with pytest.raises(library.LibraryError, match="not found"):
        library.check_variants(["R-tt"], str(tmp_path), str(tmp_path / "pending"))
    (tmp_path / "R-tt.toml").write_text("[[corner]\n")
    with pytest.raises(library.LibraryError):
        library.check_variants(["R-tt"], str(tmp_path), str(tmp_path / "pending"))


def test_signoff_on_a_corner_left_out_lists_it_without_error(found, tmp_path):
    # a copy of the configuration whose R tt corner lost INVx2: its include says no_liberty, and the pending
    # list holds the corner with its error instead of the R rows of cells that are not built
    shutil.copytree(os.path.join(ROOT, "signoff"), tmp_path / "signoff")
    rows = [line for line in (tmp_path / "signoff" / "pending").read_text().splitlines()
            if not line.startswith("obringdelay-R-")]
    (tmp_path / "signoff" / "pending").write_text("\n".join(rows + [f"plan:corner:R-tt  {MISS}"]) + "\n")
    built = {"cells": [], "left_out": {"INVx2": MISS}, "corner_left_out": f"INVx2 left out: {MISS}", "left_out_groups": {}}
    os.makedirs(tmp_path / "build" / "variants")
    os.makedirs(tmp_path / "build" / "params")
    (tmp_path / "build" / "variants" / "R-tt.toml").write_text(library.include_text(found, "test", "R", "tt", built))
    params.write(str(tmp_path / "build" / "params" / "R_tt.toml"), {"liberty": built})
    assert library.check_variants(["R-tt"], str(tmp_path / "build" / "variants"),
                                  str(tmp_path / "signoff" / "pending"), str(tmp_path / "build" / "params")) == 1

    done = subprocess.run(["signoff", "run", "signoff/obringdelay.toml", "-D", "flavour=R", "-D", "corners=tt",
                           "--only", "liberty,logic,arcs,reference"], cwd=tmp_path, capture_output=True, text=True)
    lines = done.stdout.strip().splitlines()
    assert lines and not lines[-1].startswith("SIGNOFF ERROR"), done.stdout + done.stderr
    for check in ("liberty", "logic", "arcs", "reference"):
        line = next(line for line in lines if line.split()[1:2] == [check])
        assert line.startswith("N/A") and "+5.40% at 320 ps, 0.72 fF" in line, line


GROUP_MISS = "AOI22xp5_ASAP7_75t_R B2 fall_transition table against the model -4.80% at 80 ps, 0.72 fF, 11.54 of its share"


def test_left_out_group_keeps_its_cell_and_is_named_with_its_error(found, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    results = {cell.name: result(0.2, cell.inputs) for cell in kit()}
    missed = result(0.2, ("B2",))
    missed["table_worst"] = {**missed["table_worst"], "ratio": 11.54, "table": "fall_transition", "pin": "B2"}
    results["AOI22xp5"]["left_out_groups"] = [{"pin": "B2", **{key: missed[key] for key in
                                                               ("model_worst", "table_worst")}, "worst_ratio": 11.54,
                                          "most_points": arcs.MOST_POINTS}]
    built = library.characterise_library(found, "R", "tt", kit(), results,
                                         {cell.name: capacitance(cell.inputs) for cell in kit()}, "obringdelay test")
    assert "AOI22xp5" in built["cells"]
    assert list(built["left_out_groups"]) == ["AOI22xp5_ASAP7_75t_R/B2/no_when"]
    assert pending.ARC_ERROR.search(built["left_out_groups"]["AOI22xp5_ASAP7_75t_R/B2/no_when"])


def test_left_out_group_must_stand_in_the_pending_list_with_its_error_and_only_then():
    built = {"cells": ["AOI22xp5"], "left_out": {}, "corner_left_out": "",
             "left_out_groups": {"AOI22xp5_ASAP7_75t_R/B2/no_when": GROUP_MISS}}
    key = "plan:arc:R-tt:AOI22xp5_ASAP7_75t_R/B2/no_when"
    assert library.check_groups("R-tt", built, [(key, GROUP_MISS)]) == []
    assert library.check_groups("R-tt", built, []) != []
    assert library.check_groups("R-tt", built, [(key, "left out, error not measured")]) != []
    # a row for a group that is written, or for another variant's group, is judged by its own variant
    written = {**built, "left_out_groups": {}}
    assert library.check_groups("R-tt", written, [(key, GROUP_MISS)]) != []
    assert library.check_groups("R-ss", written, [(key, GROUP_MISS)]) == []
    assert library.check_groups("R-tt", {"cells": ["AOI22xp5"]}, []) != []


def test_row_with_the_figure_of_another_run_fails():
    built = {"cells": ["AOI22xp5"], "left_out": {}, "corner_left_out": "",
             "left_out_groups": {"AOI22xp5_ASAP7_75t_R/B2/no_when": GROUP_MISS}}
    key = "plan:arc:R-tt:AOI22xp5_ASAP7_75t_R/B2/no_when"
    older = GROUP_MISS.replace("-4.80% at 80 ps, 0.72 fF", "-4.62% at 80 ps, 0.675 fF")
    problems = library.check_groups("R-tt", built, [(key, older)])
    assert len(problems) == 1 and "-4.80% at 80 ps, 0.72 fF" in problems[0]
    renewed = f"group without when left out: {GROUP_MISS} (make at 1234567)"
    assert library.check_groups("R-tt", built, [(key, renewed)]) == []
    ratio = GROUP_MISS.replace("11.54 of its share", "11.53 of its share")
    assert "11.54 of its share" in library.check_groups("R-tt", built, [(key, ratio)])[0]
    include = {"corner": [{"name": "tt"}], "models": {"no_liberty": "corner left out: " + MISS}}
    assert library.check_listing("R-tt", include, [("plan:corner:R-tt", MISS.replace("+5.40%", "+5.38%"))]) != []


def test_variants_read_the_left_out_groups_from_the_parameter_file(found, tmp_path):
    built = {"cells": ["AOI22xp5"], "left_out": {}, "corner_left_out": "",
             "left_out_groups": {"AOI22xp5_ASAP7_75t_R/B2/no_when": GROUP_MISS}}
    (tmp_path / "R-tt.toml").write_text(library.include_text(found, "test", "R", "tt", built))
    (tmp_path / "pending").write_text("plan:sta  later\n")
    with pytest.raises(params.ParamsError, match="parameter file not found"):
        library.check_variants(["R-tt"], str(tmp_path), str(tmp_path / "pending"), str(tmp_path / "params"))
    (tmp_path / "params").mkdir()
    params.write(str(tmp_path / "params" / "R_tt.toml"), {"flavour": "R"})
    with pytest.raises(library.LibraryError, match="does not list the groups"):
        library.check_variants(["R-tt"], str(tmp_path), str(tmp_path / "pending"), str(tmp_path / "params"))
    params.write(str(tmp_path / "params" / "R_tt.toml"), {"liberty": built})
    with pytest.raises(library.LibraryError, match="plan:arc:R-tt:AOI22xp5_ASAP7_75t_R/B2/no_when"):
        library.check_variants(["R-tt"], str(tmp_path), str(tmp_path / "pending"), str(tmp_path / "params"))
    (tmp_path / "pending").write_text(f"plan:arc:R-tt:AOI22xp5_ASAP7_75t_R/B2/no_when  {GROUP_MISS}\n")
    assert library.check_variants(["R-tt"], str(tmp_path), str(tmp_path / "pending"), str(tmp_path / "params")) == 1


def test_written_capacitance_is_the_mean_of_threshold_and_full_swing_and_the_states_keep_the_full_swing():
    measured = {"INVx2": {"A": {"capacitance": 1.0e-15, "rise": 0.9e-15, "fall": 1.1e-15,
                                "states": {"none": [0.9e-15, 1.1e-15]}}}}
    threshold = {"INVx2": {"A": {"capacitance": 0.8e-15, "rise": 1.1e-15, "fall": 0.7e-15,
                                 "states": {"none": [1.1e-15, 0.7e-15]}}}}
    written = library.written_capacitance(measured, threshold)
    # by hand: (0.8 + 1.0) / 2, (1.1 + 0.9) / 2 and (0.7 + 1.1) / 2, each edge with its own edge
    assert written["INVx2"]["A"]["capacitance"] == pytest.approx(0.9e-15, rel=1e-12)
    assert written["INVx2"]["A"]["rise"] == pytest.approx(1.0e-15, rel=1e-12)
    assert written["INVx2"]["A"]["fall"] == pytest.approx(0.9e-15, rel=1e-12)
    assert written["INVx2"]["A"]["states"] == measured["INVx2"]["A"]["states"]
    assert measured["INVx2"]["A"]["capacitance"] == 1.0e-15
    assert library.written_capacitance(measured) == measured


@pytest.mark.parametrize("threshold", [{"INVx2": {}}, {"INVx2": {"A": {}, "B": {}}}, {"INVx8": {"A": {}}}])
def test_threshold_charge_of_other_pins_fails(threshold):
    with pytest.raises(library.LibraryError, match="other cells or pins"):
        library.written_capacitance({"INVx2": {"A": {"capacitance": 1e-15, "rise": 1e-15, "fall": 1e-15}}}, threshold)


def test_kit_pin_capacitance_rules():
    assert kits.ASAP7.threshold_capacitance is True
    assert kits.SKY130HD.threshold_capacitance is False
