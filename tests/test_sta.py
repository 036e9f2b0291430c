import os
import re
from dataclasses import replace

import numpy as np
import pytest
from conftest import SUBCIRCUITS

from obringdelay import arcs, cells, conditions, kits, liberty, report, ring, sta, stage

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
# OpenSTA 3.1.0's output of sta/time.tcl on sta/ring.v for INVx2_ASAP7_75t_R against liberty/obringdelay_INVx2_R_tt.lib
# of commit 494554f, with input slews of 16 ps, as sta.run_sta wrote it
RING_LOG = os.path.join(CASES, "sta_ring_R_tt.txt")
SAMPLE = os.path.join(ROOT, "liberty", "obringdelay_INVx2_R_tt.lib")
INVERTER = "INVx2_ASAP7_75t_R"
PS, FF = 1e-12, 1e-15


@pytest.fixture(scope="module")
def kit_cells():
    return {cell.full_name("R"): cell for cell in cells.load_all("R", SUBCIRCUITS)}


@pytest.fixture(scope="module")
def found():
    return conditions.read_conditions("R", "tt")


def ring_log():
    with open(RING_LOG) as handle:
        return handle.read()


# Verilog and the transistor netlist made from it

def test_chain_netlist_reads_back_with_every_stage_and_load():
    module = sta.read_verilog(sta.chain_verilog(INVERTER))
    assert (module.name, module.inputs, module.outputs) == ("chain", ("in",), ("n10",))
    # two shaping stages, eleven stages, the end stage and two side loads on each of the 13 driven nodes
    assert len(module.instances) == 2 + 11 + 1 + 2 * 13
    assert dict(module.instance("x5").nets) == {"A": "n4", "Y": "n5"}
    assert dict(module.instance("xbns1").nets) == {"A": "ns1", "Y": "bns1"}


def test_ring_netlist_is_opened_with_a_pin_in_place_of_the_first_stage():
    module = sta.read_verilog(sta.ring_verilog(INVERTER))
    assert (module.inputs, module.outputs) == (("in",), ("r10",))
    drivers = {dict(instance.nets)["Y"] for instance in module.instances}
    loads = [instance.name for instance in module.instances if dict(instance.nets)["A"] == "r10"]
    # the last node drives the copy that stands in for the first stage's pin and its two side loads
    assert sorted(loads) == ["xa10", "xb10", "xopen"] and "in" not in drivers
    with pytest.raises(stage.ModelError):
        sta.ring_verilog(INVERTER, stages=4)


def loads_of(module):
    """{net: the instances with an input on it}; every kit cell's output is Y"""
    loads = {}
    for instance in module.instances:
        for pin, net in instance.nets:
            if pin != "Y" and net not in sta.CONSTANTS:
                loads.setdefault(net, []).append(instance.name)
    return loads


def test_fo1_chain_netlist_loads_every_node_with_one_pin():
    module = sta.read_verilog(sta.chain_fo1_verilog(INVERTER))
    assert (module.name, module.inputs, module.outputs) == ("chain_fo1", ("in",), ("n6",))
    # six stages from the input port and the end stage on the output node
    assert len(module.instances) == 6 + 1
    loads = loads_of(module)
    assert sorted(loads) == ["in", "n1", "n2", "n3", "n4", "n5", "n6"]
    assert all(len(names) == 1 for names in loads.values()) and loads["n6"] == ["xend"]


def test_fo1_ring_netlist_is_opened_with_one_pin_on_every_node():
    module = sta.read_verilog(sta.ring_verilog(INVERTER, fanout=1))
    assert (module.inputs, module.outputs) == (("in",), ("r10",))
    assert len(module.instances) == 11 + 1
    loads = loads_of(module)
    assert sorted(loads) == sorted(["in"] + [f"r{stage}" for stage in range(11)])
    # the last node drives the copy that stands in for the first stage's pin and nothing else
    assert all(len(names) == 1 for names in loads.values()) and loads["r10"] == ["xopen"]
    assert sta.ring_verilog(INVERTER, fanout=3) == sta.ring_verilog(INVERTER)
    with pytest.raises(ring.RingError, match="drives 1 to 4 pins"):
        sta.ring_verilog(INVERTER, fanout=0)


@pytest.mark.parametrize("text, why", [
    ("module m (a, y);\n input a;\n output y;\n INVx2_ASAP7_75t_R u1 (.A(a), .Y(y));\n", "endmodule"),
    ("module m (a, y);\n input a;\n output y;\n assign y = a;\nendmodule", "cannot read the statement"),
    ("module m (a, y);\n input a;\n output y;\n INVx2_ASAP7_75t_R u1 (.A(b), .Y(y));\nendmodule", "not declared"),
    ("module m (a, y);\n input a;\n output y;\n NAND2xp5_ASAP7_75t_R u1 (.A(a), .B(1'bx), .Y(y));\nendmodule",
     "cannot read the connection"),
    ("module m (a, y);\n input a;\n output y;\n wire a;\n INVx2_ASAP7_75t_R u1 (.A(a), .Y(y));\nendmodule",
     "declared twice"),
    ("module m (a);\n input a;\n output y;\n INVx2_ASAP7_75t_R u1 (.A(a), .Y(y));\nendmodule", "ports"),
    ("module m (a, y);\n input a;\n output y;\n wire N1, n1;\n INVx2_ASAP7_75t_R u1 (.A(a), .Y(y));\nendmodule",
     "declared twice, in any case"),
    ("module m (a, y);\n input a;\n output y;\n wire VDD;\n INVx2_ASAP7_75t_R u1 (.A(a), .Y(y));\nendmodule",
     "name of the supply"),
])
def test_garbled_verilog_fails(text, why):
    with pytest.raises(sta.StaError, match=why):
        sta.read_verilog(text)


def test_transistor_netlist_ties_side_inputs_to_the_rails_in_the_kit_pin_order(kit_cells):
    module = sta.read_verilog(
        "module m (a, y);\n input a;\n output y;\n wire n;\n"
        " AOI22xp5_ASAP7_75t_R u1 (.B1(1'b0), .A1(a), .A2(1'b1), .B2(1'b0), .Y(n));\n"
        " NAND2xp5_ASAP7_75t_R u2 (.A(n), .B(1'b1), .Y(y));\nendmodule")
    # the kit's AOI22xp5 line runs VSS VDD A1 A2 B2 B1 Y
    assert sta.spice_lines(module, kit_cells) == ["xu1 0 vdd a vdd 0 0 n AOI22xp5_ASAP7_75t_R",
                                                  "xu2 0 vdd n vdd y NAND2xp5_ASAP7_75t_R"]
    assert sta.logic_levels(module, kit_cells, 0) == {"a": 0, "n": 1, "y": 0}
    twice = sta.read_verilog("module m (a, y);\n input a;\n output y;\n"
                             " INVx2_ASAP7_75t_R u1 (.A(a), .Y(y));\n INVx2_ASAP7_75t_R u2 (.A(a), .Y(y));\nendmodule")
    with pytest.raises(sta.StaError, match="driven already"):
        sta.spice_lines(twice, kit_cells)
    assert sta.logic_levels(module, kit_cells, 1) == {"a": 1, "n": 0, "y": 1}
    assert sta.stage_sense(kit_cells["AOI22xp5_ASAP7_75t_R"], module.instance("u1"), "A1") == "negative_unate"
    untied = sta.read_verilog("module m (a, b, y);\n input a, b;\n output y;\n"
                              " NAND2xp5_ASAP7_75t_R u1 (.A(a), .B(b), .Y(y));\nendmodule")
    with pytest.raises(sta.StaError, match="not tied"):
        sta.stage_sense(kit_cells["NAND2xp5_ASAP7_75t_R"], untied.instance("u1"), "A")
    blocked = sta.read_verilog("module m (a, y);\n input a;\n output y;\n"
                               " NAND2xp5_ASAP7_75t_R u1 (.A(a), .B(1'b0), .Y(y));\nendmodule")
    with pytest.raises(sta.StaError, match="without a path"):
        sta.stage_sense(kit_cells["NAND2xp5_ASAP7_75t_R"], blocked.instance("u1"), "A")


# OpenSTA's output

def test_recorded_ring_log_reads_every_path_and_pin():
    paths = sta.read_report(ring_log(), "in", "r10")
    assert sorted(paths) == [("library", "fall"), ("library", "rise"), ("sdf", "fall"), ("sdf", "rise")]
    rising = paths[("library", "rise")]
    # the port, then an input and an output pin for each of the 11 stages, then the output port
    assert len(rising.pins) == 1 + 2 * 11 + 1 and rising.entries == 23
    assert rising.arrival == 148.152298 and rising.pins[-1].edge == "fall"
    first = rising.pin("x0/Y")
    assert (first.edge, first.capacitance, first.slew, first.delay) == ("fall", 3.52173, 14.54755, 12.712744)
    assert rising.pin("x0/A").capacitance is None


def test_ring_period_is_both_laps_by_hand():
    paths = sta.read_report(ring_log(), "in", "r10")
    # the data arrival times of the recorded log: 148.152298 ps from a rising input, 149.725006 ps from a falling one
    assert sta.ring_period(paths, PS) == pytest.approx((148.152298 + 149.725006) * PS, rel=1e-12)


@pytest.mark.parametrize("line, why", [
    ("Warning: ring.v line 3, module INVx2_ASAP7_75t_X not found, creating black box.", "Warning"),
    ("Error: ring.v line 3, syntax error", "Error"),
    ("Slack is not a number here", "cannot read"),
])
def test_log_with_a_warning_or_an_unknown_line_fails(line, why):
    text = ring_log().replace("Path Type: max\n", f"Path Type: max\n{line}\n", 1)
    with pytest.raises(sta.StaError, match=why):
        sta.read_report(text, "in", "r10")


def test_log_with_a_missing_or_unfinished_path_fails():
    lines = ring_log().splitlines()
    start = lines.index("obringdelay path sdf fall")
    end = lines.index("obringdelay done")
    with pytest.raises(sta.StaError, match="no path for sdf fall"):
        sta.read_report("\n".join(lines[:start] + lines[end:]), "in", "r10")
    with pytest.raises(sta.StaError, match="found no"):
        sta.read_report("\n".join(lines[:start + 1] + ["No paths found."] + lines[end:]), "in", "r10")
    with pytest.raises(sta.StaError, match="stopped before the end"):
        sta.read_report("\n".join(lines[:end]), "in", "r10")
    with pytest.raises(sta.StaError, match="Endpoint: r10"):
        sta.read_report(ring_log(), "in", "r9")


def test_log_whose_sdf_was_not_read_or_not_counted_fails():
    text = ring_log()
    with pytest.raises(sta.StaError, match="annotated 68 of 69"):
        sta.read_report(text.replace("                                     69          69           0",
                                     "                                     69          68           1"), "in", "r10")
    lines = text.splitlines()
    start = lines.index("obringdelay annotated")
    with pytest.raises(sta.StaError, match="no count"):
        sta.read_report("\n".join(lines[:start] + lines[start + 10:]), "in", "r10")


def test_log_whose_rise_section_holds_a_falling_path_fails():
    text = ring_log().replace("                           0.000000    0.000000 ^ input external delay\n", "", 1)
    text = text.replace("^ in (in)", "v in (in)", 1)
    with pytest.raises(sta.StaError, match="starts with a fall"):
        sta.read_report(text, "in", "r10")


# the ring's slew iteration

def test_ring_slews_settle_when_the_opening_matches_the_input():
    calls = []

    def lap(slews):
        calls.append(slews)
        # a contraction toward 18 and 15 ps, as the ring's inverters give
        return "timed", tuple(target + 0.2 * (slew - target) for slew, target in zip(slews, (18.0, 15.0)))

    result, slews, passes = sta.settle(lap, (16.0, 16.0))
    assert result == "timed" and passes == len(calls) <= sta.RING_PASSES
    assert slews == pytest.approx((18.0, 15.0), rel=sta.RING_SETTLE)


def test_ring_slews_that_do_not_settle_in_ten_passes_fail():
    def lap(slews):
        # each pass swaps the two slews, so the opening never matches the input
        return "timed", (slews[1], slews[0])

    with pytest.raises(sta.StaError, match="not settled to 0.1% after 10 passes"):
        sta.settle(lap, (16.0, 18.0))


@pytest.mark.parametrize("change, passes", [(0.999e-3, 1), (1.001e-3, 2)])
def test_ring_slew_change_just_inside_and_just_past_the_limit(change, passes):
    def lap(slews):
        return "timed", (slews[0] * (1 + change), slews[1]) if slews == (16.0, 16.0) else slews

    assert sta.settle(lap, (16.0, 16.0))[2] == passes


# figures

def test_error_sign_and_worst_edge_in_either_order():
    assert sta.error_pct(110.0, 100.0) == pytest.approx(10.0) and sta.error_pct(90.0, 100.0) == pytest.approx(-10.0)
    assert sta.worst_edge({"rise": 3.0, "fall": -4.0}) == "fall"
    assert sta.worst_edge({"rise": -4.0, "fall": 3.0}) == "rise"
    with pytest.raises(sta.StaError):
        sta.worst_edge({})


def test_worst_edge_of_a_larger_positive_error_in_either_order():
    # +12% outweighs -4%, so the positive edge is the worst one
    assert sta.worst_edge({"rise": 12.0, "fall": -4.0}) == "rise"
    assert sta.worst_edge({"rise": -4.0, "fall": 12.0}) == "fall"


@pytest.mark.parametrize("own, load, fanout", [
    (1.0, 1.0, 3), (1.0, 0.2, 4), (1.0, 3.0, 1), (1.0, 0.857, 4), (1.0, 0.858, 3), (1.174, 4.539, 1)])
def test_fanout_puts_the_effort_nearest_three_within_one_to_four_pins(own, load, fanout):
    # 3 / 0.857 = 3.50 rounds to 4 and 3 / 0.858 = 3.497 to 3
    assert sta.path_fanout(own * FF, load * FF) == fanout


def test_fanout_of_a_missing_capacitance_fails():
    with pytest.raises(sta.StaError):
        sta.path_fanout(0.0, 1e-15)


def readback_paths(shift):
    paths = sta.read_report(ring_log(), "in", "r10")
    moved = replace(paths[("sdf", "rise")], arrival=paths[("sdf", "rise")].arrival + shift)
    return {**paths, ("sdf", "rise"): moved}


def test_sdf_readback_bound_just_inside_and_just_past():
    sdf = "(DELAYFILE\n (TIMESCALE 1ps)\n)"
    path = sta.read_report(ring_log(), "in", "r10")[("library", "rise")]
    # 23 entries, each half of the sixth digit of a picosecond and half the float spacing at 148 ps
    bound = 23 * (0.5e-6 + 0.5 * float(np.spacing(np.float32(148.100861))))
    assert sta.readback_bound(path, sdf, PS) == pytest.approx(bound, rel=1e-9)
    assert sta.check_readback(readback_paths(0.99 * bound), sdf, PS, "ring")["rise"]["entries"] == 23
    with pytest.raises(sta.StaError, match="moved by"):
        sta.check_readback(readback_paths(1.01 * bound), sdf, PS, "ring")
    with pytest.raises(sta.StaError, match="TIMESCALE"):
        sta.check_readback(readback_paths(0.0), "(DELAYFILE)", PS, "ring")


# OpenSTA on the committed sample: SDF read back and one IOPATH entry against its table

@pytest.fixture(scope="module")
def chain_timed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta_chain")
    path = folder / "chain.v"
    path.write_text(sta.chain_verilog(INVERTER))
    paths, sdf = sta.run_sta(SAMPLE, str(path), "chain", "in", "n10", (16.0, 16.0), str(folder), "chain")
    return paths, sdf


def test_sdf_of_the_chain_reads_back_within_its_bound(chain_timed):
    paths, sdf = chain_timed
    assert "(TIMESCALE 1ps)" in sdf and re.search(r"\(IOPATH A Y \(\d+\.\d{6}::\d+\.\d{6}\)", sdf)
    shifts = sta.check_readback(paths, sdf, PS, "chain")
    # the input port, 2 x 12 stage pins and the output port: 25 entries
    assert {edge: shift["entries"] for edge, shift in shifts.items()} == {"rise": 25, "fall": 25}


def test_one_iopath_entry_of_the_chain_against_a_bilinear_lookup_written_out(chain_timed, found):
    paths, sdf = chain_timed
    tables, _ = liberty.library_cells(SAMPLE)
    path = paths[("library", "rise")]
    source, target = path.pin("x5/A"), path.pin("x5/Y")
    table = tables[INVERTER][("A", None)][f"cell_{target.edge}"]
    slew, load = source.slew * PS, target.capacitance * FF
    # the four corners around the stage's slew and load, interpolated here rather than by liberty.bilinear
    i = max(k for k in range(len(table.index_1) - 1) if table.index_1[k] <= slew)
    j = max(k for k in range(len(table.index_2) - 1) if table.index_2[k] <= load)
    t = (slew - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i])
    u = (load - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j])
    v = table.values
    hand = ((1 - t) * (1 - u) * v[i][j] + (1 - t) * u * v[i][j + 1] + t * (1 - u) * v[i + 1][j]
            + t * u * v[i + 1][j + 1])
    assert 0 < t < 1 and 0 < u < 1
    written = sta.sdf_iopath(sdf, "x5", "A", "Y")[0 if target.edge == "rise" else 1]
    assert written == pytest.approx(hand, abs=1e-3 * PS)
    # the other edge's entry is another table, far off this lookup
    other = sta.sdf_iopath(sdf, "x5", "A", "Y")[1 if target.edge == "rise" else 0]
    assert abs(other - hand) > 0.1 * PS
    checks = sta.iopath_check(found, paths, sdf, tables, INVERTER)
    assert [check["edge"] for check in checks] == [target.edge, "fall" if target.edge == "rise" else "rise"]
    assert checks[0]["table"] == pytest.approx(hand, rel=1e-12)


def test_garbled_iopath_entry_fails():
    sdf = ("(DELAYFILE\n (TIMESCALE 1ps)\n (CELL\n  (CELLTYPE \"INVx2_ASAP7_75t_R\")\n  (INSTANCE x5)\n"
           "  (DELAY\n   (ABSOLUTE\n    (IOPATH A Y (12.5::12.7) (13.1::13.1))\n   )\n  )\n )\n)\n")
    with pytest.raises(sta.StaError, match="holds"):
        sta.sdf_iopath(sdf, "x5", "A", "Y")
    with pytest.raises(sta.StaError, match="no cell x6"):
        sta.sdf_iopath(sdf, "x6", "A", "Y")


# OpenSTA takes one capacitance a pin and edge: a CCS receiver model does not reach its delay calculation

PIN_LINES = re.compile(r"      capacitance : (\S+);\n      rise_capacitance : (\S+);\n      fall_capacitance : (\S+);\n")


def pin_a(text):
    """the capacitance lines of the inverter's pin A in a sample library, and their three values"""
    found = PIN_LINES.findall(text)
    assert len(found) == 1
    values = tuple(float(value) for value in found[0])
    return PIN_LINES.search(text).group(0), values


def scaled_pin_a(values, factor):
    return "".join(f"      {name} : {value * factor:.6f};\n"
                   for name, value in zip(("capacitance", "rise_capacitance", "fall_capacitance"), values))


def sixteen_pins_verilog():
    loads = "".join(f"  {INVERTER} l{index} (.A(out), .Y());\n" for index in range(16))
    return (f"module fo16 (in, out);\n  input in;\n  output out;\n  wire n1;\n  {INVERTER} u0 (.A(in), .Y(n1));\n"
            f"  {INVERTER} u1 (.A(n1), .Y(out));\n{loads}endmodule\n")


def receiver_library(text, share):
    """the sample with pin A's receiver capacitance tables at share times its capacitance, at three slews"""
    template = ("  lu_table_template (receiver_template) {\n    variable_1 : input_net_transition;\n"
                "    index_1 (\"5, 40, 320\");\n  }\n")
    lines, values = pin_a(text)
    value = f"{share * values[0]:.6f}"
    tables = "".join(f"        receiver_capacitance{number}_{edge} (receiver_template) {{ values (\"{value}, {value}, "
                     f"{value}\"); }}\n" for number in (1, 2) for edge in ("rise", "fall"))
    assert text.count(f"  cell ({INVERTER}) {{") == 1
    text = text.replace(f"  cell ({INVERTER}) {{", template + f"  cell ({INVERTER}) {{")
    return text.replace(lines, lines + "      receiver_capacitance () {\n" + tables + "      }\n")


def test_receiver_capacitance_leaves_opensta_timing_of_sixteen_pins_unchanged(tmp_path):
    with open(SAMPLE) as handle:
        sample = handle.read()
    verilog = tmp_path / "fo16.v"
    verilog.write_text(sixteen_pins_verilog())
    libraries = {"plain": sample, "receiver": receiver_library(sample, 4.0),
                 "heavy": sample.replace(pin_a(sample)[0], scaled_pin_a(pin_a(sample)[1], 4.0))}
    rise = pin_a(sample)[1][1]
    arrivals = {}
    for name, text in libraries.items():
        library = tmp_path / f"{name}.lib"
        library.write_text(text)
        paths, _ = sta.run_sta(str(library), str(verilog), "fo16", "in", "out", (16.0, 16.0), str(tmp_path), name)
        log = (tmp_path / f"{name}.log").read_text()
        assert "warning" not in log.lower()
        assert paths[("library", "rise")].pin("u1/Y").capacitance == pytest.approx(
            16 * rise * (4.0 if name == "heavy" else 1.0), rel=1e-4)
        arrivals[name] = {edge: paths[("library", edge)].arrival for edge in sta.EDGES}
    # pins at four times their capacitance more than double the path's delay; receiver tables of that size move
    # no arrival
    assert all(arrivals["heavy"][edge] > 2 * arrivals["plain"][edge] for edge in sta.EDGES)
    assert arrivals["receiver"] == arrivals["plain"]


# the mixed path of a library without AOI22xp5

def made_up_tables(found, drive, offset):
    """tables on the header's grid whose four kinds all differ, slower by offset"""
    slews, loads = arcs.axes(found, drive)

    def table(number):
        return liberty.Table(slews, loads, tuple(tuple(
            (2 + offset + number + 0.1 * slew / PS + 3 * load / FF / drive + 0.001 * slew / PS * load / FF) * PS
            for load in loads) for slew in slews))

    return {kind: table(number) for number, kind in enumerate(liberty.TABLE_KINDS)}, loads[-1]


def made_up_library(found, kit_cells, names, library_name):
    written = []
    for name in names:
        cell = kit_cells[f"{name}_ASAP7_75t_R"]
        timings = []
        for pin in cell.inputs:
            states = cell.side_states()[pin]
            for number, state in enumerate(states):
                # XNOR2xp5 with B high is the faster state of its pin A
                tables, largest = made_up_tables(found, cell.drive, 0.0 if state.others == (("B", 1),) else number + 1)
                timings.append(liberty.Timing(pin, state.sense, tables, arcs.when(state) if len(states) > 1 else None,
                                              arcs.sdf_condition(state) if len(states) > 1 else None))
        inputs = tuple(liberty.InputPin(pin, 0.5 * FF * cell.drive, 0.5 * FF * cell.drive, 0.5 * FF * cell.drive)
                       for pin in cell.inputs)
        written.append(liberty.LibertyCell(cell.full_name("R"), 0.05, inputs, cell.output, cell.function, largest,
                                           tuple(timings), 0.5))
    return liberty.library_text(found, library_name, "obringdelay sta test", written)


def library_without_aoi22(found, kit_cells):
    return made_up_library(found, kit_cells, ("INVx2", "INVx8", "NAND2xp5", "NOR3xp33", "XNOR2xp5"), "case_no_aoi22")


def test_mixed_path_without_aoi22_is_timed_with_no_warning(found, kit_cells, tmp_path):
    library = tmp_path / "case_no_aoi22.lib"
    library.write_text(library_without_aoi22(found, kit_cells))
    tables, pins = liberty.library_cells(str(library))
    text, output, description, skipped = sta.path_verilog(found, "R", list(kit_cells.values()), tables, pins,
                                                          library.name)
    assert skipped == ["AOI22xp5_ASAP7_75t_R"] and "AOI22xp5" not in text
    assert [entry["cell"].split("_")[0] for entry in description] == ["INVx2", "NOR3xp33", "NAND2xp5", "XNOR2xp5",
                                                                      "INVx2", "INVx8"]
    # with AOI22xp5 left out, XNOR2xp5 carries the state that is not its slowest: B high
    xnor = next(entry for entry in description if entry["cell"].startswith("XNOR2"))
    assert (xnor["side"], xnor["not_slowest"]) == ("B=1", True)
    assert all(1 <= entry["fanout"] <= 4 for entry in description)
    path = tmp_path / "path.v"
    path.write_text(text)
    module = sta.read_verilog(text)
    paths, _ = sta.run_sta(str(library), str(path), "path", "in", output, (16.0, 16.0), str(tmp_path), "path")
    log = (tmp_path / "path.log").read_text()
    assert "warning" not in log.lower() and "black box" not in log.lower()
    nodes = sta.path_nodes(module, paths[("library", "rise")], kit_cells)
    assert [node[0] for node in nodes] == ["in"] + [f"p{index}" for index in range(1, 7)]
    # the tied states agree with OpenSTA's edges: XNOR2xp5 with B high follows its input
    assert [node[1] for node in nodes] == ["rise", "fall", "rise", "fall", "fall", "rise", "fall"]


def test_state_choice_picks_the_fastest_or_the_slowest_in_either_order(found, kit_cells):
    xnor = kit_cells["XNOR2xp5_ASAP7_75t_R"]
    low, high = xnor.side_states()["A"]
    for slower in (low, high):
        groups = {("A", arcs.when(state)): made_up_tables(found, xnor.drive, 5.0 if state == slower else 0.0)[0]
                  for state in (low, high)}
        assert sta.path_state(found, xnor, "A", groups, fastest=True) != slower
        assert sta.path_state(found, xnor, "A", groups, fastest=False) == slower
    equal = {("A", arcs.when(state)): made_up_tables(found, xnor.drive, 0.0)[0] for state in (low, high)}
    with pytest.raises(sta.StaError, match="same delays"):
        sta.path_state(found, xnor, "A", equal, fastest=True)
    with pytest.raises(sta.StaError, match="no timing group"):
        sta.path_state(found, xnor, "A", {("A", "B"): equal[("A", "B")]}, fastest=True)


# the path of fixed fanouts

def fanouts_path(found, kit_cells, library):
    tables, pins = liberty.library_cells(str(library))
    return sta.path_verilog(found, "R", list(kit_cells.values()), tables, pins, library.name, sta.FANOUTS_PATH,
                            sta.fixed_fanout(sta.FIXED_FANOUTS), "path_fanouts")


def load_cells(module, net):
    return sorted(module.instance(name).cell.split("_")[0] for name in loads_of(module)[net])


def test_path_of_fixed_fanouts_takes_one_to_four_pins_in_turn(found, kit_cells, tmp_path):
    library = tmp_path / "case_all.lib"
    library.write_text(made_up_library(found, kit_cells, ("INVx2", "INVx8", "NAND2xp5", "NOR3xp33", "AOI22xp5",
                                                          "XNOR2xp5"), "case_all"))
    text, output, description, skipped = fanouts_path(found, kit_cells, library)
    assert skipped == [] and output == "p6"
    assert [(entry["cell"].split("_")[0], entry["fanout"]) for entry in description] == [
        ("INVx2", 1), ("NOR3xp33", 2), ("NAND2xp5", 3), ("AOI22xp5", 4), ("XNOR2xp5", 1), ("INVx8", 2)]
    module = sta.read_verilog(text)
    assert module.name == "path_fanouts"
    assert [load_cells(module, f"p{index}") for index in range(1, 7)] == [
        ["NOR3xp33"], ["NAND2xp5"] * 2, ["AOI22xp5"] * 3, ["XNOR2xp5"] * 4, ["INVx8"], ["INVx2"] * 2]


def test_path_of_fixed_fanouts_without_aoi22_keeps_each_fanout_at_its_place(found, kit_cells, tmp_path):
    library = tmp_path / "case_no_aoi22.lib"
    library.write_text(library_without_aoi22(found, kit_cells))
    text, output, description, skipped = fanouts_path(found, kit_cells, library)
    assert skipped == ["AOI22xp5_ASAP7_75t_R"] and "AOI22xp5" not in text
    # the fanout of 4 went with AOI22xp5, so XNOR2xp5 still drives one INVx8 pin
    assert [(entry["cell"].split("_")[0], entry["fanout"]) for entry in description] == [
        ("INVx2", 1), ("NOR3xp33", 2), ("NAND2xp5", 3), ("XNOR2xp5", 1), ("INVx8", 2)]
    module = sta.read_verilog(text)
    assert load_cells(module, "p4") == ["INVx8"] and load_cells(module, "p5") == ["INVx2"] * 2
    path = tmp_path / "path_fanouts.v"
    path.write_text(text)
    paths, _ = sta.run_sta(str(library), str(path), "path_fanouts", "in", output, (16.0, 16.0), str(tmp_path),
                           "path_fanouts")
    log = (tmp_path / "path_fanouts.log").read_text()
    assert "warning" not in log.lower() and "black box" not in log.lower()
    nodes = sta.path_nodes(module, paths[("library", "rise")], kit_cells)
    assert [node[0] for node in nodes] == ["in"] + [f"p{index}" for index in range(1, 6)]


def test_path_of_fixed_fanouts_without_its_first_cell_fails(found, kit_cells, tmp_path):
    library = tmp_path / "case_no_invx2.lib"
    library.write_text(made_up_library(found, kit_cells, ("INVx8", "NAND2xp5", "NOR3xp33", "XNOR2xp5"),
                                       "case_no_invx2"))
    with pytest.raises(sta.StaError, match="holds no INVx2, which starts the path"):
        fanouts_path(found, kit_cells, library)


@pytest.mark.parametrize("fanouts", [(), (1, 0), (2.5,)])
def test_fixed_fanouts_that_are_not_whole_pins_fail(fanouts):
    with pytest.raises(sta.StaError, match="whole numbers of pins"):
        sta.fixed_fanout(fanouts)


# the paths of a fast edge into a heavy load and the tree with loaded branches

def loaded_path(found, kit_cells, library, name):
    tables, pins = liberty.library_cells(str(library))
    _, order, fanouts, end, loaded = next(entry for entry in sta.LOADED_PATHS if entry[0] == name)
    return sta.path_verilog(found, "R", list(kit_cells.values()), tables, pins, library.name, order,
                            sta.fixed_fanout(fanouts), name, end, loaded, whole=True)


@pytest.fixture(scope="module")
def full_library(found, kit_cells, tmp_path_factory):
    library = tmp_path_factory.mktemp("loaded") / "case_all.lib"
    library.write_text(made_up_library(found, kit_cells, ("INVx2", "INVx8", "NAND2xp5", "NOR3xp33", "AOI22xp5",
                                                          "XNOR2xp5"), "case_all"))
    return library


@pytest.mark.parametrize("name, pins", [("path_fo8", 8), ("path_fo16", 16), ("path_fo32", 32)])
def test_loaded_path_drives_one_pin_and_then_many(found, kit_cells, full_library, name, pins):
    text, output, description, _ = loaded_path(found, kit_cells, full_library, name)
    module = sta.read_verilog(text)
    assert output == "p2" and [entry["fanout"] for entry in description] == [1, pins]
    assert load_cells(module, "p1") == ["INVx2"] and load_cells(module, "p2") == ["INVx2"] * pins
    assert len(module.instances) == 2 + pins


class TimeUnit:
    """a context with the conditions that time_kit_library reads"""

    def __init__(self, found):
        self.conditions = found


def test_kit_library_is_timed_on_the_same_path_against_the_same_runs(found, kit_cells, full_library, tmp_path):
    """the kit's own INVx2 on the 16-pin net: its error is OpenSTA's arrival at the end against the record's
    ngspice time, by hand, for each edge, here with the ngspice times at 1.25 and 0.8 times the kit's arrivals"""
    text, _, _, _ = loaded_path(found, kit_cells, full_library, "path_fo16")
    kit_library = kits.ASAP7.header_path("R", "tt")
    module = sta.read_verilog(text)
    verilog = tmp_path / "own.v"
    verilog.write_text(text)
    paths, _ = sta.run_sta(kit_library, str(verilog), module.name, "in", "p2", (16.0, 16.0), str(tmp_path), "own")
    arrivals = {edge: paths[("library", edge)].arrival * found.time_unit for edge in sta.EDGES}
    # the record of time_path on that netlist, with made-up ngspice times
    record = {"stages": [{"node": "p1"}, {"node": "p2"}],
              "ngspice": {"rise": arrivals["rise"] * 1.25, "fall": arrivals["fall"] * 0.8}}
    timed = sta.time_kit_library(TimeUnit(found), kit_cells, kit_library, str(tmp_path), "path_fo16", text,
                                 (16 * PS, 16 * PS), record)
    assert timed["sta"]["rise"] == pytest.approx(arrivals["rise"], rel=1e-9, abs=0)
    assert timed["errors"]["rise"] == pytest.approx(-20.0, rel=1e-9, abs=0)
    assert timed["errors"]["fall"] == pytest.approx(25.0, rel=1e-9, abs=0)
    assert timed["worst_edge"] == "fall"
    assert timed["library"] == kit_library


def test_kit_library_on_a_record_of_other_nodes_fails(found, kit_cells, full_library, tmp_path):
    text, _, _, _ = loaded_path(found, kit_cells, full_library, "path_fo16")
    record = {"stages": [{"node": "p1"}, {"node": "p3"}], "ngspice": {"rise": 50 * PS, "fall": 50 * PS}}
    with pytest.raises(sta.StaError, match="not through the written library's p1, p3"):
        sta.time_kit_library(TimeUnit(found), kit_cells, kits.ASAP7.header_path("R", "tt"), str(tmp_path),
                             "path_fo16", text, (16 * PS, 16 * PS), record)


def test_fo8_chain_drives_the_next_pin_and_seven_more_at_every_stage(found, kit_cells, full_library):
    text, output, description, _ = loaded_path(found, kit_cells, full_library, "chain_fo8")
    module = sta.read_verilog(text)
    assert output == "p4" and [entry["fanout"] for entry in description] == [8] * 4
    for index in range(1, 5):
        assert load_cells(module, f"p{index}") == ["INVx2"] * 8
    assert len(module.instances) == 4 + 3 * 7 + 8


def test_invx8_path_ties_nand2_b_high_and_ends_on_four_invx8_pins(found, kit_cells, full_library):
    text, output, description, _ = loaded_path(found, kit_cells, full_library, "path_invx8")
    module = sta.read_verilog(text)
    assert output == "p2" and [entry["fanout"] for entry in description] == [1, 4]
    assert dict(module.instance("u1").nets)["B"] == "1'b1"
    assert load_cells(module, "p1") == ["INVx8"] and load_cells(module, "p2") == ["INVx8"] * 4


def test_fo2_tree_loads_every_copy_with_one_more_pin(found, kit_cells, full_library, tmp_path):
    text, output, description, _ = loaded_path(found, kit_cells, full_library, "tree_fo2")
    module = sta.read_verilog(text)
    assert output == "p6" and [entry["fanout"] for entry in description] == [2] * 6
    loads = loads_of(module)
    for index in range(1, 7):
        assert load_cells(module, f"p{index}") == ["INVx2"] * 2
    copies = [net for net in loads if "_load" in net]
    # one copy beside each of the first five path pins and two after the last stage, each loaded by one pin
    assert len(copies) == 7 and all(len(loads[net]) == 1 for net in copies)
    assert not any(net.endswith("_end") for net in loads)
    path = tmp_path / "tree_fo2.v"
    path.write_text(text)
    paths, _ = sta.run_sta(str(full_library), str(path), "tree_fo2", "in", output, (16.0, 16.0), str(tmp_path),
                           "tree_fo2")
    assert "warning" not in (tmp_path / "tree_fo2.log").read_text().lower()
    nodes = sta.path_nodes(module, paths[("library", "fall")], kit_cells)
    assert [node[0] for node in nodes] == ["in"] + [f"p{index}" for index in range(1, 7)]


def test_loaded_path_without_one_of_its_cells_fails(found, kit_cells, tmp_path):
    library = tmp_path / "case_no_nand2.lib"
    library.write_text(made_up_library(found, kit_cells, ("INVx2", "INVx8", "NOR3xp33"), "case_no_nand2"))
    with pytest.raises(sta.StaError, match="holds no NAND2xp5, which the path needs"):
        loaded_path(found, kit_cells, library, "path_invx8")


def test_path_whose_end_cell_is_missing_fails(found, kit_cells, tmp_path):
    library = tmp_path / "case_invx2.lib"
    library.write_text(made_up_library(found, kit_cells, ("INVx2",), "case_invx2"))
    tables, pins = liberty.library_cells(str(library))
    with pytest.raises(sta.StaError, match="holds no INVx8, whose pins load the path"):
        sta.path_verilog(found, "R", list(kit_cells.values()), tables, pins, library.name, (("INVx2", "A"),),
                         sta.fixed_fanout((4,)), "case", "INVx8")


def test_report_of_sta_results_without_the_fo1_and_fanouts_netlists_fails(monkeypatch):
    # results that signoff wrote before the bench timed eleven netlists
    older = {"chain": {}, "ring": {}, "path": {}, "figures": {}, "commit": "494554f", "verdict": "PASS"}
    monkeypatch.setattr(report, "bench_results", lambda flavour, corner, bench: older)
    missing = "chain_fo1, ring_fo1, path_fanouts, path_fo8, path_invx8, tree_fo2, chain_fo8, path_fo16, path_fo32"
    with pytest.raises(report.ReportError, match=f"hold no {missing}; run signoff for R-tt"):
        report.sta_document(["R-tt"])


def test_sta_bounds_read_every_sta_row_of_the_configuration():
    bounds = report.sta_bounds()
    assert set(bounds) == {"sta_chain", "sta_ring", "sta_path", "sta_chain_fo1", "sta_ring_fo1", "sta_path_fanouts",
                           "sta_path_fo8", "sta_path_invx8", "sta_tree_fo2", "sta_chain_fo8", "sta_path_fo16",
                           "sta_path_fo32"}
    # a path with an arc into one pin or into more than eight has the class bound of twice the specification's 10%,
    # but the sized path keeps the 10%, and the stretch rows of the kit's own library gate nothing
    assert {name for name, bound in bounds.items() if bound == 20} == {
        "sta_chain_fo1", "sta_ring_fo1", "sta_path_fanouts", "sta_path_fo8", "sta_path_invx8", "sta_tree_fo2",
        "sta_path_fo16", "sta_path_fo32"}
    assert set(bounds.values()) == {10, 20}


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ('[[spec]]\nname = "sta_chain"\nfigure = "sta.chain_error_pct"\nmax = "ten"\n', "cannot read the sta rows"),
    ('[[spec]]\nname = "sta_chain"\nfigure = "sta.chain_error_pct"\n', "cannot read the sta rows"),
    ('[[spec]]\nname = "chain_delay"\nfigure = "chain.delay_error_ratio"\nmax = 1\n', "no spec row reads"),
    ('[[spec]\n', "cannot read the sta rows"),
])
def test_sta_bounds_of_a_missing_or_garbled_configuration_fail(tmp_path, text, message):
    path = tmp_path / "case.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(report.ReportError, match=message):
        report.sta_bounds(str(path))


@pytest.mark.parametrize("bounds", [{"sta_chain": 10.0, "sta_path": 16.0, "sta_ring": 10.0},
                                    {"sta_path": 16.0, "sta_ring": 10.0, "sta_chain": 10.0}])
def test_gate_text_names_each_bound_with_its_rows_in_either_order(bounds):
    text = report.gate_text(bounds)
    assert text in ("at most 10% for `sta_chain` and `sta_ring`, and at most 16% for `sta_path`",
                    "at most 10% for `sta_ring` and `sta_chain`, and at most 16% for `sta_path`")


def test_path_lines_of_a_loaded_path_say_nothing_of_a_tied_state():
    stage = {"rise": {"error_pct": 1.0}, "fall": {"error_pct": -2.0}}
    path = {"cells": [{"instance": "u1", "cell": "INVx2_ASAP7_75t_R", "pin": "A", "side": "none", "states": 1,
                       "not_slowest": False, "fanout": 8}], "stages": [stage], "left_out": [],
            "sta": {"rise": 1e-11, "fall": 1e-11}, "ngspice": {"rise": 1e-11, "fall": 1e-11}}
    assert report.path_lines("R-tt", path, ties=False)[2] == "Left out: none."
    assert "neither AOI22xp5 nor XNOR2xp5" in report.path_lines("R-tt", path)[2]
