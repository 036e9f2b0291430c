import dataclasses

import pytest

from obringdelay import context

# the subcircuit lines of the six kit cells at R, in the kit's pin order
SUBCIRCUITS = "\n".join([
    ".subckt INVx2_ASAP7_75t_R VSS VDD A Y",
    ".subckt INVx8_ASAP7_75t_R VSS VDD A Y",
    ".subckt NAND2xp5_ASAP7_75t_R VSS VDD A B Y",
    ".subckt NOR3xp33_ASAP7_75t_R VSS VDD A B C Y",
    ".subckt AOI22xp5_ASAP7_75t_R VSS VDD A1 A2 B2 B1 Y",
    ".subckt XNOR2xp5_ASAP7_75t_R VSS VDD A B Y",
])


def kit_context(folder, flavour="R", corner="tt", jobs=None, names=None):
    """a context whose netlist and runs sit in a test folder, with no cache; with names, on a netlist of those kit
    cells alone, which is written there too and never into the project's own build folder"""
    import os

    previous = os.environ.get("OBRINGDELAY_BUILD")
    os.environ["OBRINGDELAY_BUILD"] = str(folder)
    try:
        found = context.for_characterise(flavour, corner, jobs)
        if names is not None:
            found = context.with_cells(found, names)
    finally:
        if previous is None:
            del os.environ["OBRINGDELAY_BUILD"]
        else:
            os.environ["OBRINGDELAY_BUILD"] = previous
    return dataclasses.replace(found, run_root=str(folder / "runs"), cache_folder=None)


class Thresholds:
    path = "header.lib"
    supply = 0.7
    input_threshold_rise = input_threshold_fall = output_threshold_rise = output_threshold_fall = 0.5
    slew_lower_rise = slew_lower_fall = 0.1
    slew_upper_rise = slew_upper_fall = 0.9


def fake_context():
    """a context for testbench logic with ngspice stood in for"""
    return context.Context("R", "tt", Thresholds(), "* header", "cell.sp", (), "INVx2_ASAP7_75t_R", "runs", None, 1)


@pytest.fixture(scope="session")
def scratch(tmp_path_factory):
    """TMPDIR for Yosys inside pytest's own folder, because abc leaves its yosys-abc-* folders behind when it fails;
    map.tcl takes it only while it is short enough for abc"""
    folder = tmp_path_factory.getbasetemp() / "abc"
    folder.mkdir(exist_ok=True)
    return str(folder)
