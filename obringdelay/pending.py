import re

from .errors import ObringdelayError

PATH = "signoff/pending"
# the error as characterise prints it, such as "+5.62% at h = 5"
MEASURED = re.compile(r"[+-]\d+(\.\d+)?\s*(%|ps) at h = \d")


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


def effort_key(label, cell_name, pin):
    return f"plan:effort:{label}:{cell_name}/{pin}"
