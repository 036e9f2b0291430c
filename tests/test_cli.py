import math
import os
import subprocess
import sys

import pytest
from test_flow import synthetic_data

from obringdelay import cli, flow, params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(tmp_path, *arguments):
    environment = {**os.environ, "OBRINGDELAY_BUILD": str(tmp_path)}
    return subprocess.run([sys.executable, "-m", "obringdelay", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_missing_parameter_file_gives_one_line_and_a_non_zero_exit(tmp_path):
    for command in ("ring", "chain"):
        result = run(tmp_path, command, "--flavour", "SL", "--corner", "ff")
        assert result.returncode == 1
        assert result.stdout == ""
        lines = result.stderr.splitlines()
        assert len(lines) == 1
        assert lines[0].startswith("obringdelay: error: ") and "SL_ff.toml: parameter file not found" in lines[0]


def test_missing_library_file_gives_one_line_and_exit_status_one(tmp_path):
    sample = os.path.join(ROOT, "liberty", "obringdelay_INVx2_R_tt.lib")
    for before, after in ((str(tmp_path / "nofile.lib"), sample), (sample, str(tmp_path / "nofile.lib"))):
        result = run(tmp_path, "compare-libraries", before, after)
        assert result.returncode == 1 and result.stdout == ""
        assert result.stderr.splitlines() == [f"obringdelay: error: {tmp_path / 'nofile.lib'}: cannot open the "
                                              "library: No such file or directory"]


@pytest.mark.parametrize("variant, why", [("Q-tt", "unknown flavour Q"), ("R-xx", "unknown corner xx"),
                                          ("Rtt", "expected FLAVOUR-CORNER")])
def test_report_and_variants_name_an_unknown_flavour_or_corner(tmp_path, variant, why):
    for command in ("report", "variants"):
        result = run(tmp_path, command, "--variant", variant)
        assert result.returncode == 1 and result.stdout == ""
        lines = result.stderr.splitlines()
        assert len(lines) == 1 and lines[0].startswith(f"obringdelay: error: variant {variant}: {why}")


def write_params(tmp_path):
    (tmp_path / "params").mkdir()
    params.write(tmp_path / "params" / "R_tt.toml", synthetic_data())


def test_ring_command_prints_period_frequency_and_jitter(monkeypatch, tmp_path, capsys):
    write_params(tmp_path)
    monkeypatch.setenv("OBRINGDELAY_BUILD", str(tmp_path))
    assert cli.main(["ring", "--flavour", "R", "--corner", "tt", "--stages", "5", "--load", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    period = float(printed["period"].split()[0])
    # at V_nom the supply terms of r and C_L vanish: V_TAN 0.234 V and V_TAP 0.257 V, K 1e-4 and 0.9e-4 A/V a fin,
    # 6 fins each, r 1.03 and C_L 4 fF plus the added 1 fF; the period is 5 (t_DPD + t_DPU), 124.411 ps
    r, load = 1.03, 5e-15
    product = r * 6 * 6 * 1e-4 * 0.9e-4
    pull_down = 2 * load * math.sqrt(0.257 / (product * (r * 0.7 - 0.257)))
    pull_up = 2 * load * math.sqrt(0.234 / (product * (r * 0.7 - 0.234)))
    assert period == pytest.approx(5 * (pull_down + pull_up) * 1e12, abs=1e-3)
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


def test_parameter_file_without_the_supply_terms_of_r_fails_on_one_line(monkeypatch, tmp_path, capsys):
    write_params(tmp_path)
    monkeypatch.setenv("OBRINGDELAY_BUILD", str(tmp_path))
    old = synthetic_data()
    del old["model"]["triangle"]["rho_2"]
    params.write(tmp_path / "params" / "R_tt.toml", old)
    assert cli.main(["chain", "--flavour", "R", "--corner", "tt"]) == 1
    assert capsys.readouterr().err.splitlines() == [
        "obringdelay: error: parameter file of None None has no model.triangle entry 'rho_2'; run characterise again"]


@pytest.mark.parametrize("command", ["ring", "chain"])
def test_load_just_past_the_fitted_range_is_refused_and_just_inside_predicted(monkeypatch, tmp_path, capsys,
                                                                              command):
    write_params(tmp_path)
    monkeypatch.setenv("OBRINGDELAY_BUILD", str(tmp_path))
    # the synthetic parameter file, like the flow, covers 0 to 2 fF
    assert cli.main([command, "--flavour", "R", "--corner", "tt", "--load", "2.001"]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert errors == ["obringdelay: error: added load 2.001 fF a stage lies outside 0 to 2 fF, the loads of the stage "
                      "fit's training and playback points"]
    for inside in ("1.999", "2"):
        assert cli.main([command, "--flavour", "R", "--corner", "tt", "--load", inside]) == 0
    assert capsys.readouterr().err == ""


def test_parameter_file_without_its_load_range_fails_on_one_line(monkeypatch, tmp_path, capsys):
    write_params(tmp_path)
    old = synthetic_data()
    del old["model"]["added_loads"]
    params.write(tmp_path / "params" / "R_tt.toml", old)
    monkeypatch.setenv("OBRINGDELAY_BUILD", str(tmp_path))
    assert cli.main(["chain", "--flavour", "R", "--corner", "tt"]) == 1
    assert "no model.added_loads pair; run characterise again" in capsys.readouterr().err


def test_flow_load_range_is_that_of_the_training_and_playback_points():
    assert flow.fitted_loads() == (0.0, 2e-15)


def test_chain_command_takes_its_jitter_one_step_down(monkeypatch, tmp_path, capsys):
    write_params(tmp_path)
    monkeypatch.setenv("OBRINGDELAY_BUILD", str(tmp_path))
    assert cli.main(["chain", "--flavour", "R", "--corner", "tt", "--supply", "0.735", "--load", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    data = synthetic_data()
    devices = flow.devices_from_params(data)
    # 0.735 V is 1.05 V_nom, and the step down of 0.05 V_nom ends at 0.7 V
    upper = flow.predictions(data, devices, 0.735, 1e-15)["triangle"]
    lower = flow.predictions(data, devices, 0.7, 1e-15)["triangle"]
    assert float(printed["delay"].split()[0]) == pytest.approx(upper * 1e12, abs=1e-3)
    assert float(printed["jitter"].split()[0]) == pytest.approx((lower - upper) * 1e12, abs=1e-3)
    assert lower > upper


def test_report_into_a_folder_that_cannot_be_made_fails_on_one_line(tmp_path):
    (tmp_path / "taken").write_text("a file, not a folder\n")
    with pytest.raises(flow.FlowError, match="cannot write the file"):
        flow.write_file(str(tmp_path / "taken" / "chain.md"), ["# Chain"])
    flow.write_file(str(tmp_path / "reports" / "chain.md"), ["# Chain"])
    assert (tmp_path / "reports" / "chain.md").read_text() == "# Chain\n"


def sky130_params(tmp_path):
    """a parameter file as characterise writes it for the sky130 inverters, which have no stage models"""
    (tmp_path / "params").mkdir()
    path = tmp_path / "params" / "sky130hd_ss_100C_1v60.toml"
    params.write(path, {"flavour": "sky130hd", "corner": "ss_100C_1v60", "kit": "sky130hd",
                        "conditions": {"supply": 1.6, "temperature": 100.0, "max_transition": 1.5e-9},
                        "liberty": {"cells": ["inv_1"]}})
    return path


@pytest.mark.parametrize("command", ["ring", "chain"])
def test_parameter_file_without_its_sweep_fails_on_one_line_naming_file_section_and_kit(tmp_path, command):
    path = sky130_params(tmp_path)
    result = run(tmp_path, command, "--flavour", "sky130hd", "--corner", "ss_100C_1v60")
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.splitlines() == [
        f"obringdelay: error: {path}: the parameter file of kit sky130hd has no [sweep], [width] or [model] section, "
        f"which {command} needs"]

    data = synthetic_data()
    del data["sweep"]
    params.write(tmp_path / "params" / "R_tt.toml", data)
    result = run(tmp_path, command, "--flavour", "R", "--corner", "tt")
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.splitlines() == [
        f"obringdelay: error: {tmp_path / 'params' / 'R_tt.toml'}: the parameter file of kit asap7 has no [sweep] "
        f"section, which {command} needs"]


def test_garbled_sweep_fails_on_one_line(monkeypatch, tmp_path, capsys):
    write_params(tmp_path)
    data = synthetic_data()
    del data["sweep"]["pmos"]
    params.write(tmp_path / "params" / "R_tt.toml", data)
    monkeypatch.setenv("OBRINGDELAY_BUILD", str(tmp_path))
    assert cli.main(["ring", "--flavour", "R", "--corner", "tt"]) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"obringdelay: error: {tmp_path / 'params' / 'R_tt.toml'}: cannot read the stage model (KeyError: 'pmos'); "
        "run characterise again"]


@pytest.mark.parametrize("command", ["ring", "chain"])
def test_load_of_minus_zero_prints_as_zero(monkeypatch, tmp_path, capsys, command):
    write_params(tmp_path)
    monkeypatch.setenv("OBRINGDELAY_BUILD", str(tmp_path))
    assert cli.main([command, "--flavour", "R", "--corner", "tt", "--load", "-0"]) == 0
    first = capsys.readouterr().out.splitlines()[0]
    assert first.endswith(", 0 fF added a stage") and "-0" not in first


@pytest.mark.parametrize("command", ["ring", "chain"])
@pytest.mark.parametrize("option, value, why", [
    ("--supply", "nan", "supply nan V is not a finite number"),
    ("--supply", "inf", "supply inf V is not a finite number"),
    ("--load", "inf", "added load inf fF is not a finite number"),
    ("--load", "-inf", "added load -inf fF is not a finite number"),
    ("--load", "nan", "added load nan fF is not a finite number"),
])
def test_supply_or_load_that_is_not_finite_is_refused_on_one_line(monkeypatch, tmp_path, capsys, command, option,
                                                                  value, why):
    write_params(tmp_path)
    monkeypatch.setenv("OBRINGDELAY_BUILD", str(tmp_path))
    assert cli.main([command, "--flavour", "R", "--corner", "tt", f"{option}={value}"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.splitlines() == [f"obringdelay: error: {why}"]
