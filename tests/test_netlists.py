import pytest

from obringdelay import netlists


@pytest.mark.parametrize("cell, fins", [("INVx2", 6), ("INVx8", 24)])
def test_width_is_the_sum_of_fins_over_fingers(cell, fins):
    text = netlists.prepare_cell(cell, "R")
    assert netlists.fin_counts(text) == {"nmos_rvt": fins, "pmos_rvt": fins}


def test_devices_are_renamed_and_lose_their_width():
    text = netlists.prepare_cell("INVx2", "SL")
    devices = [line for line in text.splitlines() if line.startswith("NM")]
    assert len(devices) == 4
    assert not any(" W=" in line or " w=" in line for line in devices)
    assert not any(line.startswith("M") for line in text.splitlines())
    assert netlists.pins(text, "INVx2_ASAP7_75t_SL") == ["VSS", "VDD", "A", "Y"]


def test_parasitic_subcircuits_come_first():
    text = netlists.prepare_cell("INVx2", "L")
    names = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert names[-1] == "INVx2_ASAP7_75t_L"
    assert {"PM_INVx2_ASAP7_75t_L%A", "PM_INVx2_ASAP7_75t_L%Y"} <= set(names)


def test_unknown_cell_kit_and_flavour():
    with pytest.raises(netlists.NetlistError, match="no subcircuit"):
        netlists.prepare_cell("INVx99", "R")
    with pytest.raises(netlists.NetlistError, match="nokit"):
        netlists.prepare_cell("INVx2", "R", kit="nokit")
    with pytest.raises(netlists.NetlistError, match="flavour"):
        netlists.prepare_cell("INVx2", "X")


def test_device_line_without_fins_fails():
    with pytest.raises(netlists.NetlistError, match="without nfin"):
        netlists.fin_counts("NM0 d g s b nmos_rvt l=2e-08\n")
