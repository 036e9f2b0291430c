import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "synth", "map.tcl")
DESIGN = os.path.join(ROOT, "synth", "design.v")
CASES = os.path.join(ROOT, "tests", "cases")
INVERTER_NAND = os.path.join(CASES, "mapping_inverter_nand.lib")
INVERTERS_ONLY = os.path.join(CASES, "mapping_inverters_only.lib")
TOP = "obringdelay_mapping"


def yosys(script, out, scratch, liberty=None):
    environment = {**os.environ, "TMPDIR": scratch, "MAPPING_OUT": str(out)}
    environment.pop("LIBERTY", None)
    if liberty is not None:
        environment["LIBERTY"] = liberty
    result = subprocess.run(["yosys", "-q", "-c", script], cwd=ROOT, env=environment, capture_output=True,
                            text=True)
    result.output = result.stdout + result.stderr
    return result


def driver(folder, *lines):
    path = folder / "driver.tcl"
    path.write_text("".join(f"{line}\n" for line in (f"source {{{SCRIPT}}}", *lines)))
    return str(path)


def prove(folder, scratch, netlist):
    script = driver(folder, f"prove_mapping {{{DESIGN}}} {TOP} {{{INVERTER_NAND}}} {{{netlist}}}")
    return yosys(script, folder, scratch)


@pytest.fixture(scope="module")
def mapped(tmp_path_factory, scratch):
    out = tmp_path_factory.mktemp("mapping")
    return out, yosys(SCRIPT, out, scratch, INVERTER_NAND)


def test_inverter_and_nand_library_maps_and_proves(mapped):
    out, result = mapped
    assert result.returncode == 0, result.output
    line = result.stdout.strip().splitlines()[-1]
    match = re.fullmatch(rf"{re.escape(INVERTER_NAND)}: (\d+) cells \((.*)\), proved equal to {TOP}", line)
    assert match, line
    counts = {cell: int(count) for cell, count in (part.split() for part in match[2].split(", "))}
    assert counts["INVx2_ASAP7_75t_F"] > 0 and counts["NAND2xp5_ASAP7_75t_F"] > 0

    netlist = (out / "mapping_inverter_nand_mapped.v").read_text()
    instances = re.findall(r"^  (\S+) \S+ \($", netlist, re.MULTILINE)
    assert set(instances) <= set(counts)
    assert len(instances) == int(match[1]) == sum(counts.values())
    assert not re.search(r"assign .*[~&|^?+]", netlist)
    assert (out / "mapping_inverter_nand_cells.txt").read_text().strip() == line
    assert not (out / "mapping_inverter_nand_unproven.v").exists()


def test_inverters_only_library_is_refused_by_abc(tmp_path, scratch):
    result = yosys(SCRIPT, tmp_path, scratch, INVERTERS_ONLY)
    assert result.returncode != 0
    assert "Library with only 1 cell classes cannot be used" in result.output
    assert "ABC script did not complete successfully" in result.output
    assert not (tmp_path / "mapping_inverters_only_mapped.v").exists()


@pytest.mark.parametrize("liberty, message", [(os.path.join(CASES, "mapping_absent.lib"), "does not exist"),
                                              (None, "LIBERTY must name"), ("", "LIBERTY must name")])
def test_missing_library_fails(tmp_path, scratch, liberty, message):
    result = yosys(SCRIPT, tmp_path, scratch, liberty)
    assert result.returncode != 0
    assert message in result.output
    assert list(tmp_path.iterdir()) == []


def test_netlist_with_one_output_inverted_is_not_proved(mapped, tmp_path, scratch):
    out, result = mapped
    assert result.returncode == 0, result.output
    good = out / "mapping_inverter_nand_mapped.v"
    text = good.read_text()
    assert text.count(".Y(parity)") == 1

    # one extra inverter on the parity output
    planted = "  wire parity_inverted;\n  INVx2_ASAP7_75t_F planted (.A(parity_inverted), .Y(parity));\nendmodule"
    wrong = tmp_path / "wrong.v"
    wrong.write_text(text.replace(".Y(parity)", ".Y(parity_inverted)").replace("endmodule", planted))

    result = prove(tmp_path, scratch, good)
    assert result.returncode == 0, result.output
    result = prove(tmp_path, scratch, wrong)
    assert result.returncode != 0
    assert "Found 1 unproven $equiv cells in 'equiv_status -assert'" in result.output


def test_cell_left_outside_the_library_fails(tmp_path, scratch):
    design = tmp_path / "registered.v"
    design.write_text("module registered (input clock, input a, input b, output reg y);\n"
                      "    always @(posedge clock) y <= ~(a & b);\n"
                      "endmodule\n")
    netlist = tmp_path / "registered_mapped.v"
    script = driver(tmp_path, f"map_design {{{design}}} registered {{{INVERTER_NAND}}} {{{netlist}}}")
    result = yosys(script, tmp_path, scratch)
    assert result.returncode != 0
    assert f"registered holds cells that are not in {INVERTER_NAND} (1 of 2)" in result.output
    assert not netlist.exists()


def without_cell(text, name):
    start = text.index(f"cell ({name})")
    depth, position = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
        if depth == 0:
            return text[:start] + text[position:]


def test_inverter_and_nand_alone_are_refused_by_abc(tmp_path, scratch):
    # the measured reason why a corner needs three functions
    with open(INVERTER_NAND) as handle:
        text = without_cell(handle.read(), "NOR3xp33_ASAP7_75t_F")
    liberty = tmp_path / "inverter_nand_only.lib"
    liberty.write_text(text)
    result = yosys(SCRIPT, tmp_path, scratch, str(liberty))
    assert result.returncode != 0
    assert "Library with only 2 cell classes cannot be used" in result.output


INVERTER_SCRIPT = os.path.join(ROOT, "synth", "map_inverters.tcl")
INVERTER_DESIGN = os.path.join(ROOT, "synth", "inverters.v")
SKY130_INVERTERS = os.path.join(CASES, "mapping_sky130_inverters.lib")
INVERTER_TOP = "obringdelay_inverters"
SKY130_NAMES = {f"sky130_fd_sc_hd__inv_{strength}" for strength in (1, 2, 4, 8, 16)}


def inverter_driver(folder, *lines):
    path = folder / "inverter_driver.tcl"
    path.write_text("".join(f"{line}\n" for line in (f"source {{{INVERTER_SCRIPT}}}", *lines)))
    return str(path)


def summary_counts(result, liberty):
    line = result.stdout.strip().splitlines()[-1]
    match = re.fullmatch(rf"{re.escape(liberty)}: (\d+) cells \((.*)\), proved equal to {INVERTER_TOP}", line)
    assert match, line
    counts = {cell: int(count) for cell, count in (part.split() for part in match[2].split(", "))}
    assert int(match[1]) == sum(counts.values())
    return line, counts


def instances(netlist):
    return re.findall(r"^  (\S+) \S+ \($", netlist.read_text(), re.MULTILINE)


@pytest.fixture(scope="module")
def inverters_mapped(tmp_path_factory, scratch):
    out = tmp_path_factory.mktemp("inverters")
    return out, yosys(INVERTER_SCRIPT, out, scratch, SKY130_INVERTERS)


def test_sky130_inverters_map_onto_the_smallest_and_prove(inverters_mapped):
    out, result = inverters_mapped
    assert result.returncode == 0, result.output
    line, counts = summary_counts(result, SKY130_INVERTERS)
    assert set(counts) == SKY130_NAMES
    assert counts.pop("sky130_fd_sc_hd__inv_1") == 3
    assert set(counts.values()) == {0}

    netlist = out / "mapping_sky130_inverters_mapped.v"
    assert instances(netlist) == ["sky130_fd_sc_hd__inv_1"] * 3
    assert not re.search(r"assign .*[~&|^?+]", netlist.read_text())
    assert (out / "mapping_sky130_inverters_cells.txt").read_text().strip() == line
    assert not (out / "mapping_sky130_inverters_unproven.v").exists()


def test_inverter_of_least_area_is_chosen(tmp_path, scratch):
    with open(SKY130_INVERTERS) as handle:
        text = handle.read()
    assert text.count("area : 7.5;") == 1
    liberty = tmp_path / "sky130_small_inv_4.lib"
    liberty.write_text(text.replace("area : 7.5;", "area : 2.5;"))
    result = yosys(INVERTER_SCRIPT, tmp_path, scratch, str(liberty))
    assert result.returncode == 0, result.output
    _, counts = summary_counts(result, str(liberty))
    assert counts.pop("sky130_fd_sc_hd__inv_4") == 3
    assert set(counts.values()) == {0}


def test_inverter_pins_are_taken_from_the_library(tmp_path, scratch):
    with open(SKY130_INVERTERS) as handle:
        text = handle.read()
    renamed = (text.replace("pin (A)", "pin (I)").replace('related_pin : "A"', 'related_pin : "I"')
               .replace('"!A"', '"!I"').replace("pin (Y)", "pin (ZN)"))
    liberty = tmp_path / "sky130_other_pins.lib"
    liberty.write_text(renamed)
    result = yosys(INVERTER_SCRIPT, tmp_path, scratch, str(liberty))
    assert result.returncode == 0, result.output
    netlist = (tmp_path / "sky130_other_pins_mapped.v").read_text()
    assert netlist.count(".I(") == netlist.count(".ZN(") == 3


def test_asap7_inverters_only_library_maps_with_the_inverter_script(tmp_path, scratch):
    result = yosys(INVERTER_SCRIPT, tmp_path, scratch, INVERTERS_ONLY)
    assert result.returncode == 0, result.output
    _, counts = summary_counts(result, INVERTERS_ONLY)
    assert counts == {"INVx2_ASAP7_75t_F": 3, "INVx8_ASAP7_75t_F": 0}
    assert instances(tmp_path / "mapping_inverters_only_mapped.v") == ["INVx2_ASAP7_75t_F"] * 3


def test_netlist_with_one_inverter_removed_is_not_proved(inverters_mapped, tmp_path, scratch):
    out, result = inverters_mapped
    assert result.returncode == 0, result.output
    good = out / "mapping_sky130_inverters_mapped.v"
    inverter = r"  sky130_fd_sc_hd__inv_1 \S+ \(\n    \.A\(b\[1\]\),\n    \.Y\(b_inverted\[1\]\)\n  \);\n"
    text, removed = re.subn(inverter, "  assign b_inverted[1] = b[1];\n", good.read_text())
    assert removed == 1
    wrong = tmp_path / "wrong.v"
    wrong.write_text(text)

    for netlist, returncode in [(good, 0), (wrong, 1)]:
        script = inverter_driver(tmp_path, f"prove_mapping {{{INVERTER_DESIGN}}} {INVERTER_TOP} "
                                           f"{{{SKY130_INVERTERS}}} {{{netlist}}}")
        result = yosys(script, tmp_path, scratch)
        assert result.returncode == returncode, result.output
    assert "Found 1 unproven $equiv cells in 'equiv_status -assert'" in result.output


def test_library_without_an_inverter_fails(tmp_path, scratch):
    with open(SKY130_INVERTERS) as handle:
        text = handle.read()
    buffers = (text.replace('"!A"', '"A"').replace("negative_unate", "positive_unate")
               .replace("__inv_", "__buf_"))
    liberty = tmp_path / "sky130_buffers.lib"
    liberty.write_text(buffers)
    out = tmp_path / "out"
    result = yosys(INVERTER_SCRIPT, out, scratch, str(liberty))
    assert result.returncode != 0
    assert f"{liberty} contains no inverter" in result.output
    assert list(out.iterdir()) == []


def test_design_beyond_inverters_fails(tmp_path, scratch):
    netlist = tmp_path / "adder_mapped.v"
    script = inverter_driver(tmp_path, f"map_design {{{DESIGN}}} {TOP} {{{SKY130_INVERTERS}}} {{{netlist}}}")
    result = yosys(script, tmp_path, scratch)
    assert result.returncode != 0
    assert f"{TOP} holds cells that are not in {SKY130_INVERTERS} (" in result.output
    assert not netlist.exists()
