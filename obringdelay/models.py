import os
import re

from . import files
from .errors import ObringdelayError

INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)
LIBRARY = re.compile(r"^\.lib\s+(\S+)\s+(\S+)", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
KEPT = re.compile(r"^\.(param|options?)\b", re.IGNORECASE)


class ModelError(ObringdelayError):
    pass


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read the model file: {getattr(error, 'strerror', None) or error}")


def statements(lines):
    """lines joined with their + continuations, which a comment or blank line between them does not break"""
    found = []
    for line in lines:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1].append(line)
        else:
            found.append([line])
    return found


def section(path, name):
    """the lines between .lib NAME and .endl of a model library"""
    lines = read_lines(path)
    starts = [index for index, line in enumerate(lines) if re.fullmatch(rf"\.lib\s+{re.escape(name)}\s*", line)]
    if len(starts) != 1:
        raise ModelError(f"{path}: expected one section {name}, found {len(starts)}")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"\.endl\b", lines[index], re.IGNORECASE):
            return lines[starts[0] + 1:index]
    raise ModelError(f"{path}: section {name} has no .endl")


def kind(lines):
    """models for a file with a subcircuit or model, includes for one that includes others, else parameters"""
    words = {line.split(None, 1)[0].lower() for line in lines if line.startswith(".")}
    if words & {".subckt", ".model"}:
        return "models"
    return "includes" if words & {".include", ".lib"} else "parameters"


def subcircuits(lines, devices, found, path):
    name, block = None, []
    for line in lines:
        if name is None:
            match = SUBCIRCUIT.match(line.strip())
            if match and match.group(1) in devices:
                name, block = match.group(1), [line]
            continue
        block.append(line)
        if ENDS.match(line.strip()):
            found.setdefault(name, []).append((path, block))
            name = None
    if name is not None:
        raise ModelError(f"{path}: subcircuit {name} has no .ends")


def device_subset(path, name, devices):
    """the text of a model library's section with the section's own parameters and options, those of the files it
    includes that hold nothing else, and, of its subcircuits, only those of the named devices, each of which must
    be defined exactly once; files that only include others (the legacy discrete models) are left out"""
    kept, found = [], {}
    for statement in statements(section(path, name)):
        first = statement[0].strip()
        include = INCLUDE.match(first)
        if KEPT.match(first):
            kept.extend(statement)
        elif include:
            included = os.path.normpath(os.path.join(os.path.dirname(path), include.group(1).strip("\"'")))
            lines = read_lines(included)
            if kind(lines) == "models":
                subcircuits(lines, devices, found, included)
            elif kind(lines) == "parameters":
                kept += [line for block in statements(lines) if KEPT.match(block[0].strip()) for line in block]
        elif LIBRARY.match(first):
            raise ModelError(f"{path} section {name}: calls another section ({first}), which is not read")
    problems = [f"{device} is defined {len(found.get(device, []))} times" for device in devices
                if len(found.get(device, [])) != 1]
    if problems:
        raise ModelError(f"{path} section {name}: {'; '.join(problems)}")
    text = [f"* {', '.join(devices)} of section {name} of {path}, with the section's parameters and options", *kept]
    for device in devices:
        included, block = found[device][0]
        text += [f"* from {included}", *block]
    return "\n".join(text) + "\n"


def write_subset(path, name, devices, target):
    return files.replace_text(target, device_subset(path, name, devices))
