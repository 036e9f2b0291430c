import tomllib

import tomli_w

from .errors import ObringdelayError


class ParamsError(ObringdelayError):
    pass


def write(path, data):
    try:
        text = tomli_w.dumps(data)
    except TypeError as error:
        raise ParamsError(f"{path}: cannot write as TOML: {error}")
    with open(path, "w") as handle:
        handle.write(text)


def read(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ParamsError(f"{path}: parameter file not found; run the flow for this flavour and corner first")
    except tomllib.TOMLDecodeError as error:
        raise ParamsError(f"{path}: {error}")


def require(data, path, kit, command, sections):
    """refuses a parameter file that lacks a section the command needs, naming the file, the sections and the kit"""
    missing = [name for name in sections if not isinstance(data.get(name), dict)]
    if missing:
        names = [f"[{name}]" for name in missing]
        listing = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} or {names[-1]}"
        raise ParamsError(f"{path}: the parameter file of kit {kit} has no {listing} section, which {command} needs")
