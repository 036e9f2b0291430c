import os
import tempfile


def replace_text(path, text):
    """writes text to path unless the file already holds it, so the runs that hash it stay cached; the text goes
    through a temporary file beside it, because variants characterised side by side read and write the same netlists
    and a reader must never see a file half written"""
    folder = os.path.dirname(path) or "."
    os.makedirs(folder, exist_ok=True)
    try:
        with open(path) as handle:
            if handle.read() == text:
                return path
    except FileNotFoundError:
        pass
    descriptor, temporary = tempfile.mkstemp(dir=folder, prefix=f".{os.path.basename(path)}.")
    try:
        with os.fdopen(descriptor, "w") as handle:
            handle.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise
    return path
