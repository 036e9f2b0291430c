import os

import pytest

from obringdelay import pending

PENDING = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff", "pending")


def test_pending_list_holds_no_accuracy_gate_and_measures_every_part_left_out():
    rows = pending.read(PENDING)
    assert pending.accuracy_keys(rows) == []
    assert pending.unmeasured_left_out(rows) == []


@pytest.mark.parametrize("row", [
    "obringdelay-R-tt:spec:chain_delay  model misses",
    "obringdelay-SL-tt:spec:chain_jitter  misses",
    "sky130hd-ss_100C_1v60:spec:ring_jitter  1.27",
    "obringdelay:spec:ring_period  not yet",
    "obringdelay-R-tt:spec:sta_ring  later",
    "obringdelay-SL-ff:spec:sta_path  10.4%",
    "*:spec:sta_chain  11%",
    "obringdelay-R-tt:spec:sta_chain_fo1  9.5%",
    "obringdelay-L-ff:spec:sta_ring_fo1  later",
    "obringdelay-R-tt:spec:sta_path_fanouts  11.2%",
    "obringdelay-SL-ff:spec:sta_chain_fo8  15.51%",
    "obringdelay-L-tt:spec:sta_path_fo16  12.44%",
    "obringdelay-L-ss:spec:effort_delay  1.3",
    "obringdelay-R-*:spec:ring_*  both ring rows",
    "obringdelay-R-tt:spec  every row",
    "obringdelay-R-tt:reference  median 12%",
    "sky130hd:reference:ff_n40C_1v95  median 20.65%",
    "obringdelay-R-tt:arcs:INVx2_ASAP7_75t_R/tt/delay  4.8%",
    "obringdelay-R-tt:arcs:NAND2xp5_ASAP7_75t_R/tt/capacitance  1.4 times",
    "obringdelay-*:arcs  every arc",
])
def test_accuracy_keys_are_caught(row):
    assert pending.accuracy_keys(pending.rows(row)) == [row.split()[0]]


@pytest.mark.parametrize("row", [
    "obringdelay-SL-ff:spec:ring_jitter_relative  9.3%",
    "obringdelay-SL-ff:spec:*_relative  9.3%",
    "plan:stretch:relative_jitter:SL-ff  9.39%",
    "plan:arc:L-tt:AOI22xp5_ASAP7_75t_L/B2/no_when  -6.98% at 310 ps, 0.5175 fF",
    "obringdelay-SL-ff:liberty:NAND2xp5_ASAP7_75t_SL/ff/present  +5.40% at 320 ps, 0.72 fF",
])
def test_stretch_and_left_out_rows_are_not_accuracy_keys(row):
    assert pending.accuracy_keys(pending.rows(row)) == []


@pytest.mark.parametrize("row, measured", [
    ("plan:corner:R-ss  INVx2 left out", False),
    ("plan:corner:sky130hd-ff_n40C_1v95  kit median 20.65% against the 10% for extracted netlists", True),
    ("plan:arc:L-tt:AOI22xp5_ASAP7_75t_L/B2/no_when  group without when left out", False),
    ("plan:arc:L-tt:AOI22xp5_ASAP7_75t_L/B2/no_when  the slew steps at 310 ps, 0.5175 fF", False),
    ("plan:arc:SL-tt:AOI22xp5_ASAP7_75t_SL/B1/no_when  table against the model -1.71 ps at 95 ps, 0.4725 fF", True),
    ("plan:effort:SL-ff:XNOR2xp5_ASAP7_75t_SL/A  left out", False),
    ("plan:effort:SL-ff:XNOR2xp5_ASAP7_75t_SL/A  left out: -6.1% at h = 1.5", True),
    ("obringdelay-SL-ff:liberty:NAND2xp5_ASAP7_75t_SL/ff/present  model misses", False),
    ("obringdelay-SL-ff:liberty:NAND2xp5_ASAP7_75t_SL/ff/present  A fall delay model +5.40% at 320 ps, 0.72 fF", True),
    ("sky130hd-ff_n40C_1v95:liberty:ff_n40C_1v95/present  corner dropped", False),
    ("sky130hd-ff_n40C_1v95:liberty:ff_n40C_1v95/present  corner dropped at 20.65%", False),
    ("sky130hd-ff_n40C_1v95:liberty:ff_n40C_1v95/present  kit median 20.65%", True),
    ("plan:sky130:chain  not built yet", True),
])
def test_part_left_out_stands_only_with_its_measured_error(row, measured):
    assert pending.unmeasured_left_out(pending.rows(row)) == ([] if measured else [row.split()[0]])


def test_row_without_reason_fails():
    with pytest.raises(pending.PendingError):
        pending.rows("plan:ring\n")


def test_garbled_pending_list_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("plan:peer  CharLib stops\nplan:corner:R-ss\n")
    with pytest.raises(pending.PendingError, match="without a reason"):
        pending.read(path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="not found"):
        pending.read(tmp_path / "pending")
