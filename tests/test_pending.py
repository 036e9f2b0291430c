import os
import re

import pytest

from obringdelay import pending

PENDING = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff", "pending")
# the stretch rows chain_jitter_relative and ring_jitter_relative gate nothing, so they may stand here
ACCURACY = re.compile(r"(chain_delay|chain_jitter|ring_period|ring_jitter|effort_delay|sta_chain|sta_ring|sta_path)\b"
                      r"|:reference\b|:arcs\b.*(delay|slew)")


def accuracy_rows(text):
    return [key for key, _ in pending.rows(text) if ACCURACY.search(key)]


def test_pending_list_names_no_accuracy_figure():
    with open(PENDING) as handle:
        assert accuracy_rows(handle.read()) == []


@pytest.mark.parametrize("row", [
    "obringdelay-R-tt:spec:chain_delay  model misses",
    "obringdelay-SL-tt:spec:chain_jitter  misses",
    "obringdelay-R-ss:spec:ring_jitter  1.27",
    "obringdelay:spec:ring_period  not yet",
    "obringdelay-R-tt:spec:sta_ring  later",
    "obringdelay-SL-ff:spec:sta_path  10.4%",
    "obringdelay-R-ss:spec:sta_chain  11%",
    "obringdelay-L-ss:spec:effort_delay  1.3",
    "obringdelay-R-tt:reference  median 12%",
    "obringdelay-R-tt:arcs:INVx2_ASAP7_75t_R/tt/delay  4.8%",
])
def test_accuracy_rows_are_caught(row):
    assert accuracy_rows(row) == [row.split()[0]]


@pytest.mark.parametrize("row", [
    "obringdelay-SL-ff:spec:ring_jitter_relative  9.3%",
    "plan:stretch:relative_jitter:SL-ff  9.39%",
    "plan:effort:SL-ff:XNOR2xp5_ASAP7_75t_SL/A  left out: -6.1% at h = 1.5",
])
def test_stretch_rows_are_not_accuracy_rows(row):
    assert accuracy_rows(row) == []


def test_row_without_reason_fails():
    with pytest.raises(pending.PendingError):
        pending.rows("plan:ring\n")


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="not found"):
        pending.read(tmp_path / "pending")
