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
