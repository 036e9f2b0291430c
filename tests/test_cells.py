import pytest

from conftest import SUBCIRCUITS

from obringdelay import cells

CASES = "tests/cases/cells"
NEGATIVE, POSITIVE = "negative_unate", "positive_unate"
SIDE_STATES = {
    "NAND2xp5": {"A": [("B=1", NEGATIVE)], "B": [("A=1", NEGATIVE)]},
    "NOR3xp33": {"A": [("B=0 C=0", NEGATIVE)], "B": [("A=0 C=0", NEGATIVE)], "C": [("A=0 B=0", NEGATIVE)]},
    "AOI22xp5": {
        "A1": [("A2=1 B2=0 B1=0", NEGATIVE), ("A2=1 B2=0 B1=1", NEGATIVE), ("A2=1 B2=1 B1=0", NEGATIVE)],
        "A2": [("A1=1 B2=0 B1=0", NEGATIVE), ("A1=1 B2=0 B1=1", NEGATIVE), ("A1=1 B2=1 B1=0", NEGATIVE)],
        "B2": [("A1=0 A2=0 B1=1", NEGATIVE), ("A1=0 A2=1 B1=1", NEGATIVE), ("A1=1 A2=0 B1=1", NEGATIVE)],
        "B1": [("A1=0 A2=0 B2=1", NEGATIVE), ("A1=0 A2=1 B2=1", NEGATIVE), ("A1=1 A2=0 B2=1", NEGATIVE)]},
    "XNOR2xp5": {"A": [("B=0", NEGATIVE), ("B=1", POSITIVE)], "B": [("A=0", NEGATIVE), ("A=1", POSITIVE)]},
}


@pytest.mark.parametrize("name", sorted(SIDE_STATES))
def test_side_states_and_senses_match_the_hand_table(name):
    cell = cells.load(name, "R", SUBCIRCUITS)
    found = {pin: [(state.label, state.sense) for state in states] for pin, states in cell.side_states().items()}
    assert found == SIDE_STATES[name]


def test_pins_keep_the_subcircuit_order():
    cell = cells.load("AOI22xp5", "R", SUBCIRCUITS)
    assert cell.inputs == ("A1", "A2", "B2", "B1")
    assert cell.pins == ("VSS", "VDD", "A1", "A2", "B2", "B1", "Y")


@pytest.mark.parametrize("function, expected", [
    ("A B", [0, 0, 0, 1]),
    ("A & B'", [0, 0, 1, 0]),
    ("!A | B", [1, 1, 0, 1]),
    ("A ^ B", [0, 1, 1, 0]),
    ("A + B * 0", [0, 0, 1, 1]),
    ("(A + B) 1", [0, 1, 1, 1]),
])
def test_liberty_operators(function, expected):
    table = cells.truth_table(function, ("A", "B"))
    assert [table[values] for values in ((0, 0), (0, 1), (1, 0), (1, 1))] == expected


@pytest.mark.parametrize("function, message", [
    ("!(A * B", "not closed"),
    ("A +", "operand is expected"),
    ("A $ B", "cannot read"),
    ("A B)", "unexpected"),
    ("", "empty"),
])
def test_garbled_function_fails(function, message):
    with pytest.raises(cells.CellError, match=message):
        cells.parse(function)


def test_garbled_source_fails():
    with pytest.raises(cells.CellError, match="not closed"):
        cells.load("NAND2xp5", "R", SUBCIRCUITS, CASES)


def test_function_naming_an_unknown_pin_fails():
    with pytest.raises(cells.CellError, match="names D, which the subcircuit has not"):
        cells.load("NOR3xp33", "R", SUBCIRCUITS, CASES)


def test_function_leaving_out_an_input_fails():
    with pytest.raises(cells.CellError, match="leaves out input B2"):
        cells.load("AOI22xp5", "R", SUBCIRCUITS, CASES)


def test_drive_other_than_the_name_fails():
    with pytest.raises(cells.CellError, match="drive 4 does not match"):
        cells.load("INVx8", "R", SUBCIRCUITS, CASES)


def test_source_without_a_drive_or_file_fails():
    with pytest.raises(cells.CellError, match="expected the keys"):
        cells.load("INVx2", "R", SUBCIRCUITS, CASES)
    with pytest.raises(cells.CellError, match="not found"):
        cells.load("XNOR2xp5", "R", SUBCIRCUITS, CASES)


@pytest.mark.parametrize("text", ['output = "Y"\nfunction = 1\ndrive = 2\n', 'output = ["Y"]\nfunction = "!A"\ndrive = 2\n'])
def test_source_value_that_is_not_text_fails(tmp_path, text):
    (tmp_path / "INVx2.toml").write_text(text)
    with pytest.raises(cells.CellError, match="must be text"):
        cells.load("INVx2", "R", SUBCIRCUITS, tmp_path)


def test_cell_missing_from_the_netlist_fails():
    with pytest.raises(cells.ObringdelayError, match="no subcircuit line for NAND2xp5_ASAP7_75t_SL"):
        cells.load("NAND2xp5", "SL", SUBCIRCUITS)


def test_input_the_output_ignores_fails():
    with pytest.raises(cells.CellError, match="does not depend on input B"):
        cells.side_states("A + B B'", ("A", "B"))


def test_drive_from_the_name():
    assert [cells.name_drive(name) for name in ("INVx2", "INVx8", "NAND2xp5", "NOR3xp33")] == [2, 8, 0.5, 0.33]


def sky130_inverters():
    with open("tests/cases/kits_sky130_inverters.sp") as handle:
        return handle.read()


@pytest.mark.parametrize("name, nodes", [("inv_1", "a 0 0 vdd vdd y"), ("inv_2", "y vdd a 0 0 vdd")])
def test_sky130_rails_take_their_nodes_in_the_subcircuit_order(name, nodes):
    cell = cells.load(name, "sky130hd", sky130_inverters())
    assert cell.inputs == ("A",) and cell.output == "Y"
    assert dict(cell.rails) == {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    assert cells.spice_nodes(cell, {"A": "a", "Y": "y"}) == nodes


def test_sky130_source_whose_drive_differs_from_the_name_fails():
    assert cells.load("inv_2", "sky130hd", sky130_inverters()).drive == 2
    with pytest.raises(cells.CellError, match="drive 1 does not match the name, which gives 2"):
        cells.load("inv_2", "sky130hd", sky130_inverters(), "tests/cases/kits_cells")
