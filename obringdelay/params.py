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
