import os
import re

import pytest

PENDING = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff", "pending")
# the stretch rows chain_jitter_relative and ring_jitter_relative gate nothing, so they may stand here
ACCURACY = re.compile(r"(chain_delay|chain_jitter|ring_period|ring_jitter|sta_chain|sta_ring)\b"
                      r"|:reference\b|:arcs\b.*(delay|slew)")


def rows(text):
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise ValueError(f"pending row without a reason: {line}")
        found.append((key, reason.strip()))
    return found


def accuracy_rows(text):
    return [key for key, _ in rows(text) if ACCURACY.search(key)]


def test_pending_list_names_no_accuracy_figure():
    with open(PENDING) as handle:
        assert accuracy_rows(handle.read()) == []


@pytest.mark.parametrize("row", [
    "obringdelay-R-tt:spec:chain_delay  model misses",
    "obringdelay-SL-tt:spec:chain_jitter  misses",
    "obringdelay-R-ss:spec:ring_jitter  1.27",
    "obringdelay:spec:ring_period  not yet",
    "obringdelay-R-tt:spec:sta_ring  later",
    "obringdelay-R-tt:reference  median 12%",
    "obringdelay-R-tt:arcs:INVx2_ASAP7_75t_R/tt/delay  4.8%",
])
def test_accuracy_rows_are_caught(row):
    assert accuracy_rows(row) == [row.split()[0]]


@pytest.mark.parametrize("row", [
    "obringdelay-SL-ff:spec:ring_jitter_relative  9.3%",
    "plan:stretch:relative_jitter:SL-ff  9.39%",
])
def test_stretch_rows_are_not_accuracy_rows(row):
    assert accuracy_rows(row) == []


def test_row_without_reason_fails():
    with pytest.raises(ValueError):
        rows("plan:ring\n")
