import fnmatch
import re

from . import sta
from .errors import ObringdelayError

PATH = "signoff/pending"
# errors as characterise prints them: an effort input's (+5.62% at h = 5), an arc's at its slew and load (+5.12% at
# 320 ps, 0.36 fF) and a kit median (kit median 12.3%)
EFFORT_ERROR = re.compile(r"[+-]\d+(\.\d+)?\s*(%|ps) at h = \d")
ARC_ERROR = re.compile(r"[+-]\d+(\.\d+)?\s*(%|ps) at \d+(\.\d+)? ps, \d+(\.\d+)? fF")
KIT_MEDIAN = re.compile(r"kit median \d+(\.\d+)?%")
# signoff's accuracy gates, which must fail when missed and never stand as pending
ACCURACY_CHECKS = ("arcs", "reference")
# and a row sta_PART for each netlist that the sta bench times
ACCURACY_SPEC = ("chain_delay", "chain_jitter", "ring_period", "ring_jitter", "effort_delay") + tuple(
    f"sta_{part}" for part in sta.PARTS)
# the project's own keys
PROJECT = "plan"
# parts left out: a corner, a group without when, an effort input, and a cell or corner under signoff's liberty check
LEFT_OUT = re.compile(r"plan:(corner|arc|effort):.+|[^:]+:liberty:.+/present")


class PendingError(ObringdelayError):
    pass


def rows(text):
    """(key, reason) of every row; a row must give its reason"""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise PendingError(f"pending row without a reason: {line}")
        found.append((key, reason.strip()))
    return found


def read(path=PATH):
    try:
        with open(path) as handle:
            return rows(handle.read())
    except FileNotFoundError:
        raise PendingError(f"{path}: pending list not found")


def accuracy_keys(rows):
    """signoff's keys (NAME:CHECK or NAME:CHECK:ITEM, with * in NAME and ITEM) that would hold an accuracy gate open"""
    found = []
    for key, _ in rows:
        name, _, rest = key.partition(":")
        check, _, item = rest.partition(":")
        if name == PROJECT:
            continue
        if check in ACCURACY_CHECKS or (check == "spec" and any(fnmatch.fnmatchcase(row, item or "*")
                                                                for row in ACCURACY_SPEC)):
            found.append(key)
    return found


def unmeasured_left_out(rows):
    """keys of parts left out whose reason gives no measured error in a form that characterise prints"""
    return [key for key, reason in rows if LEFT_OUT.fullmatch(key)
            and not any(pattern.search(reason) for pattern in (EFFORT_ERROR, ARC_ERROR, KIT_MEDIAN))]


def effort_key(label, cell_name, pin):
    return f"plan:effort:{label}:{cell_name}/{pin}"
