import os
import threading

import pytest

from obringdelay import files


def test_text_is_written_once_and_rewritten_only_when_it_changes(tmp_path):
    path = str(tmp_path / "netlists" / "cells.sp")
    assert files.replace_text(path, ".subckt a\n.ends\n") == path
    os.utime(path, ns=(0, 0))
    files.replace_text(path, ".subckt a\n.ends\n")
    assert os.stat(path).st_mtime_ns == 0
    files.replace_text(path, ".subckt b\n.ends\n")
    assert open(path).read() == ".subckt b\n.ends\n" and os.stat(path).st_mtime_ns > 0
    assert os.listdir(tmp_path / "netlists") == ["cells.sp"]
    assert os.stat(path).st_mode & 0o777 == 0o644


def test_a_reader_never_sees_a_file_half_written(tmp_path):
    path = str(tmp_path / "cells.sp")
    texts = ["a" * 200000 + "\n", "b" * 300000 + "\n"]
    files.replace_text(path, texts[0])
    seen, done = set(), threading.Event()

    def read():
        while not done.is_set():
            with open(path) as handle:
                seen.add(handle.read())

    reader = threading.Thread(target=read)
    reader.start()
    for index in range(200):
        files.replace_text(path, texts[index % 2])
    done.set()
    reader.join()
    assert seen <= set(texts)


def test_a_write_that_fails_leaves_no_temporary_file(tmp_path, monkeypatch):
    def refuse(source, target):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(os, "replace", refuse)
    with pytest.raises(OSError, match="No space left"):
        files.replace_text(str(tmp_path / "cells.sp"), "text\n")
    assert os.listdir(tmp_path) == []
