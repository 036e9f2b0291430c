import tomllib


class ParamsError(Exception):
    pass


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(float(value)) if isinstance(value, float) else str(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    raise ParamsError(f"cannot write {type(value).__name__} to TOML")


def dumps(data, prefix=""):
    lines = []
    tables = []
    for key, value in data.items():
        if isinstance(value, dict):
            tables.append((key, value))
        else:
            lines.append(f"{key} = {_value(value)}")
    for key, value in tables:
        name = f"{prefix}.{key}" if prefix else key
        lines.append("")
        lines.append(f"[{name}]")
        lines.append(dumps(value, name).strip("\n"))
    return "\n".join(lines).strip("\n") + "\n"


def write(path, data):
    with open(path, "w") as handle:
        handle.write(dumps(data))


def read(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ParamsError(f"{path}: parameter file not found; run the flow for this flavour and corner first")
    except tomllib.TOMLDecodeError as error:
        raise ParamsError(f"{path}: {error}")
