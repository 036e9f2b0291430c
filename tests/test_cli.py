import os
import subprocess
import sys

import pytest
from test_flow import synthetic_data

from obringdelay import cli, params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(tmp_path, *arguments):
    environment = {**os.environ, "OBRINGDELAY_BUILD": str(tmp_path)}
    return subprocess.run([sys.executable, "-m", "obringdelay", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_missing_parameter_file_gives_one_line_and_a_non_zero_exit(tmp_path):
    result = run(tmp_path, "ring", "--flavour", "SL", "--corner", "ff")
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("obringdelay: error: ") and "SL_ff.toml: parameter file not found" in lines[0]


def write_params(tmp_path):
    (tmp_path / "params").mkdir()
    params.write(tmp_path / "params" / "R_tt.toml", synthetic_data())


def test_ring_command_prints_period_frequency_and_jitter(monkeypatch, tmp_path, capsys):
    write_params(tmp_path)
    monkeypatch.setenv("OBRINGDELAY_BUILD", str(tmp_path))
    assert cli.main(["ring", "--flavour", "R", "--corner", "tt", "--stages", "5", "--load", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    period = float(printed["period"].split()[0])
    # GHz times ps
    assert float(printed["frequency"].split()[0]) * period == pytest.approx(1000, rel=1e-4)
    assert float(printed["jitter"].split()[0]) > 0


def test_even_ring_and_supply_outside_the_sweep_fail_on_one_line(monkeypatch, tmp_path, capsys):
    write_params(tmp_path)
    monkeypatch.setenv("OBRINGDELAY_BUILD", str(tmp_path))
    assert cli.main(["ring", "--flavour", "R", "--corner", "tt", "--stages", "10"]) == 1
    assert cli.main(["ring", "--flavour", "R", "--corner", "tt", "--supply", "0.64"]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 2
    assert "odd number of stages" in errors[0] and "inside the device sweep" in errors[1]


def test_negative_load_and_an_old_parameter_file_fail_on_one_line(monkeypatch, tmp_path, capsys):
    write_params(tmp_path)
    monkeypatch.setenv("OBRINGDELAY_BUILD", str(tmp_path))
    assert cli.main(["ring", "--flavour", "R", "--corner", "tt", "--load", "-1"]) == 1
    old = synthetic_data()
    del old["model"]["triangle"]
    params.write(tmp_path / "params" / "R_tt.toml", old)
    assert cli.main(["ring", "--flavour", "R", "--corner", "tt"]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 2
    assert "negative" in errors[0] and "no model.triangle entry" in errors[1]
