import pytest

from obringdelay import bench, fit, flow, params, report


def netlist(tmp_path, flavours):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt INVx2_ASAP7_75t_{flavour} VSS VDD A Y\n.ends\n" for flavour in flavours))
    return str(path)


def test_flavour_comes_from_the_netlist(tmp_path):
    assert bench.bench_flavour(netlist(tmp_path, ["SL"])) == "SL"
    with pytest.raises(bench.BenchError, match="none"):
        bench.bench_flavour(netlist(tmp_path, []))
    with pytest.raises(bench.BenchError, match="R"):
        bench.bench_flavour(netlist(tmp_path, ["R", "SL"]))


@pytest.mark.parametrize("name", sorted(bench.BENCHES))
def test_bench_outside_signoff_fails(monkeypatch, name):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
                     "SIGNOFF_TEMP"):
        monkeypatch.delenv(variable, raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.BENCHES[name]()


def signoff_environment(monkeypatch, tmp_path, supply, temperature):
    (tmp_path / "params").mkdir()
    params.write(tmp_path / "params" / "R_tt.toml", {"conditions": {"supply": 0.7}})
    monkeypatch.setenv("OBRINGDELAY_BUILD", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", netlist(tmp_path, ["R"]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", supply)
    monkeypatch.setenv("SIGNOFF_TEMP", temperature)


@pytest.mark.parametrize("name", sorted(bench.BENCHES))
def test_supply_other_than_the_header_fails(monkeypatch, tmp_path, name):
    signoff_environment(monkeypatch, tmp_path, "0.63", "25")
    with pytest.raises(bench.BenchError, match="0.63 V differs"):
        bench.BENCHES[name]()


def test_temperature_other_than_the_header_fails(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, "0.7", "100")
    with pytest.raises(bench.BenchError, match="100.0 C differs"):
        bench.chain_bench()


def test_stale_variant_include_fails(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, "0.7", "25")
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "variants").mkdir(parents=True)
    (tmp_path / "build" / "variants" / "R-tt.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.77\ntemp = 25.0\n')
    with pytest.raises(flow.FlowError, match="vdd is 0.77"):
        bench.chain_bench()


def test_parameter_file_round_trip(tmp_path):
    data = {"flavour": "SL", "model": {"c_load_measured": 3.5219857142857147e-15, "training_delays": 10,
                                       "triangle": {"r": 1.0197204913077125, "gamma_2": -0.7103733641020391}},
            "sweep": {"columns": ["vta", "k"], "supplies": [0.63, 0.7], "nmos": [[0.3517, 1.1e-4], [0.36, 1.2e-4]]},
            "run": {"command": 'obringdelay characterise --flavour SL --corner ff "quoted"'}}
    params.write(tmp_path / "p.toml", data)
    assert params.read(tmp_path / "p.toml") == data


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(params.ParamsError, match="not found"):
        params.read(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("r = = 1\n")
    with pytest.raises(params.ParamsError):
        params.read(tmp_path / "bad.toml")


def test_report_needs_the_bench_results(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(report.ReportError, match="run signoff"):
        report.bench_results("R", "tt", "chain")


def test_histogram_bins_values_at_their_lower_edge():
    bins = dict(report.histogram([-0.5, -0.49, 0.0, 12.0, -11.0]))
    assert bins["-0.5 to 0"] == 2 and bins["0 to 0.5"] == 1
    assert bins["10 and above"] == 1 and bins["below -10"] == 1


def study_table(first, second):
    inner = {"delay_ratio": 0.01, "jitter_ratio": 0.1}
    end = {"delay_ratio": 0.02, "jitter_ratio": 0.2, "jitter_relative_pct": 6.0}
    return {(2, fit.CHOSEN): {"R-tt": ({**inner, "jitter_relative_pct": first}, end)},
            (3, fit.PAPER): {"R-tt": ({**inner, "jitter_relative_pct": second}, end)}}


def test_leave_out_choice_is_named_and_set_against_the_characterised_form():
    lines = report.leave_out_lines(["R-tt"], study_table(2.0, 3.0))
    assert any(line.startswith("| quadratic smoothing, r quadratic in V, C_L quadratic in V, allowance weights "
                               "(chosen) | 2.00% |") for line in lines)
    assert "which is the form characterise fits and signoff gates." in lines[-2]
    lines = report.leave_out_lines(["R-tt"], study_table(3.0, 2.0))
    assert "The leave-out choice is cubic smoothing, r constant, constant C_L, allowance weights, which is not the " \
           "form characterise fits (quadratic smoothing, r quadratic in V, C_L quadratic in V, allowance weights)." \
           == lines[-2]


def test_study_needs_the_training_runs(monkeypatch, tmp_path):
    monkeypatch.setenv("OBRINGDELAY_BUILD", str(tmp_path))
    with pytest.raises(report.ReportError, match="run characterise for R at tt"):
        report.characterise_results("training", "R", "tt")
    (tmp_path / "results").mkdir()
    (tmp_path / "results" / "training_R_tt.json").write_text("[{\"supply\": ")
    with pytest.raises(report.ReportError, match="training_R_tt.json"):
        report.characterise_results("training", "R", "tt")
