import json
import os
import shutil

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


SKY130 = "sky130hd-tt_025C_1v80"
SKY130_REFERENCE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "report_sky130_reference.csv")


def arc_entry(quantity, edge, measured, predicted):
    return {"quantity": quantity, "edge": edge, "slew": 100e-12, "load": 5e-15, "measured": measured,
            "predicted": predicted, "ratio": abs(predicted - measured) / max(0.045 * measured, 1.8e-12)}


def sky130_build(tmp_path, monkeypatch, left_out=None):
    """one sky130 corner's parameter file, arc results, include, signoff report and reference check"""
    monkeypatch.delenv("OBRINGDELAY_BUILD", raising=False)
    monkeypatch.chdir(tmp_path)
    build = tmp_path / "build"
    for folder in ("params", "results", "variants", "signoff/sky130hd-tt_025C_1v80/models"):
        (build / folder).mkdir(parents=True)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "sky130hd.limits.toml").write_text("[limits]\nreference_extracted_pct = 10\n")
    params.write(build / "params" / "sky130hd_tt_025C_1v80.toml",
                 {"run": {"command": "obringdelay characterise --flavour sky130hd --corner tt_025C_1v80",
                          "commit": "abc1234"},
                  "conditions": {"supply": 1.8, "temperature": 25.0, "max_transition": 1.5e-9},
                  "drive": {"inv_1": {"load": 131.9e-15}}})
    points = [arc_entry("delay", "rise", 100e-12, 101e-12), arc_entry("slew", "fall", 80e-12, 79e-12)]
    group = {"pin": "A", "model_points": points, "table_points": points,
             "sizes": {"cell_rise": [16, 15], "rise_transition": [22, 17], "cell_fall": [21, 24],
                       "fall_transition": [24, 19]}}
    (build / "results" / "arcs_sky130hd_tt_025C_1v80.json").write_text(json.dumps(
        {"inv_1": {"model_worst": points[0], "table_worst": {**points[0], "ratio": 0.5}, "groups": [group]}}))
    (build / "results" / "arc_settings_sky130hd_tt_025C_1v80.json").write_text(json.dumps(
        {"points": 5, "worst": {**points[1], "cell": "inv_1", "ratio": 0.2}}))
    include = '[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25.0\n'
    if left_out:
        include += f'\n[models]\nno_liberty = "corner left out: {left_out}"\n'
    else:
        include += 'lib = ["build/lib/sky130hd/tt_025C_1v80/*.lib"]\n'
        (build / "lib" / "sky130hd" / "tt_025C_1v80").mkdir(parents=True)
        (build / "lib" / "sky130hd" / "tt_025C_1v80" / "obringdelay_sky130hd_tt_025C_1v80.lib").write_text(
            "library (obringdelay_sky130hd_tt_025C_1v80) {\n}\n")
        (build / "signoff" / SKY130 / "report.json").write_text(json.dumps(
            {"verdict": "PASS", "figures": {"kit_median_error_tt_025C_1v80_extracted_pct": 9.5}}))
        # signoff runs after the library is merged
        os.utime(build / "lib" / "sky130hd" / "tt_025C_1v80" / "obringdelay_sky130hd_tt_025C_1v80.lib", (1e9, 1e9))
        shutil.copy(SKY130_REFERENCE, build / "signoff" / SKY130 / "models" / "reference.tt_025C_1v80.csv")
    (build / "variants" / f"{SKY130}.toml").write_text(include)
    return build


def test_sky130_report_gives_the_corner_and_its_cells(tmp_path, monkeypatch):
    sky130_build(tmp_path, monkeypatch)
    text = "\n".join(report.sky130_document([SKY130]))
    assert ("| sky130hd-tt_025C_1v80 | 1.8 V | 25 °C | written | 9.50% (PASS) | 6 | 0.222 (inv_1) | 0.500 (inv_1) | "
            "0.200 over 5 points (inv_1 fall slew, -1.25% at 100 ps, 5 fF) |") in text
    assert ("| inv_1 | A | rise +1.00% at 100 ps, 5 fF | fall -1.25% at 100 ps, 5 fF | rise +1.00% at 100 ps, 5 fF | "
            "fall -1.25% at 100 ps, 5 fF | 16 x 15 | 22 x 17 | 21 x 24 | 24 x 19 | 131.90 fF |") in text
    assert "at commit abc1234; the kit comparison from `signoff run signoff/sky130hd.toml -D corners=tt_025C_1v80`" \
        in text


def test_sky130_report_needs_the_arc_results(tmp_path, monkeypatch):
    build = sky130_build(tmp_path, monkeypatch)
    (build / "results" / "arcs_sky130hd_tt_025C_1v80.json").unlink()
    with pytest.raises(report.ReportError, match="build/results/arcs_sky130hd_tt_025C_1v80.json: not found"):
        report.sky130_document([SKY130])


def test_sky130_report_fails_on_a_garbled_arc_results_file(tmp_path, monkeypatch):
    build = sky130_build(tmp_path, monkeypatch)
    path = build / "results" / "arcs_sky130hd_tt_025C_1v80.json"
    path.write_text(json.dumps({"inv_1": {"groups": []}}))
    with pytest.raises(report.ReportError, match="arcs_sky130hd_tt_025C_1v80.json: cannot read it"):
        report.sky130_document([SKY130])


@pytest.mark.parametrize("text", ['{"verdict": "PASS", "figures": {', '{"verdict": "PASS", "figures": {}}',
                                  '{"figures": {"kit_median_error_tt_025C_1v80_extracted_pct": 9.5}}'])
def test_sky130_report_fails_on_a_garbled_signoff_report(tmp_path, monkeypatch, text):
    build = sky130_build(tmp_path, monkeypatch)
    (build / "signoff" / SKY130 / "report.json").write_text(text)
    with pytest.raises(report.ReportError, match="build/signoff/sky130hd-tt_025C_1v80/report.json: "):
        report.sky130_document([SKY130])


def test_sky130_report_needs_the_signoff_report_and_reference_check(tmp_path, monkeypatch):
    build = sky130_build(tmp_path, monkeypatch)
    (build / "signoff" / SKY130 / "models" / "reference.tt_025C_1v80.csv").unlink()
    with pytest.raises(report.ReportError, match="reference.tt_025C_1v80.csv: not found; run signoff"):
        report.sky130_document([SKY130])
    (build / "signoff" / SKY130 / "report.json").unlink()
    with pytest.raises(report.ReportError, match="sky130hd-tt_025C_1v80/report.json: not found; run signoff"):
        report.sky130_document([SKY130])


def test_sky130_report_refuses_a_signoff_report_older_than_its_library(tmp_path, monkeypatch):
    build = sky130_build(tmp_path, monkeypatch)
    library = build / "lib" / "sky130hd" / "tt_025C_1v80" / "obringdelay_sky130hd_tt_025C_1v80.lib"
    verdict = build / "signoff" / SKY130 / "report.json"
    stamp = os.path.getmtime(verdict)
    os.utime(library, (stamp + 1, stamp + 1))
    with pytest.raises(report.ReportError) as caught:
        report.sky130_document([SKY130])
    assert str(caught.value) == ("build/signoff/sky130hd-tt_025C_1v80/report.json is older than the library it judges, "
                                 "build/lib/sky130hd/tt_025C_1v80/obringdelay_sky130hd_tt_025C_1v80.lib; run signoff "
                                 "for sky130hd at tt_025C_1v80 again")
    # a report.json as new as its library is taken
    os.utime(library, (stamp, stamp))
    assert any(line.startswith(f"| {SKY130} |") for line in report.sky130_document([SKY130]))


def test_sky130_report_needs_the_library_that_signoff_judged(tmp_path, monkeypatch):
    build = sky130_build(tmp_path, monkeypatch)
    (build / "lib" / "sky130hd" / "tt_025C_1v80" / "obringdelay_sky130hd_tt_025C_1v80.lib").unlink()
    with pytest.raises(report.ReportError, match="obringdelay_sky130hd_tt_025C_1v80.lib: not found, so "
                                                 "build/signoff/sky130hd-tt_025C_1v80/report.json cannot be matched"):
        report.sky130_document([SKY130])


def test_sky130_report_fails_on_a_garbled_reference_check(tmp_path, monkeypatch):
    build = sky130_build(tmp_path, monkeypatch)
    path = build / "signoff" / SKY130 / "models" / "reference.tt_025C_1v80.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3] + [lines[3].rsplit(",", 1)[0]] + lines[4:]) + "\n")
    with pytest.raises(report.ReportError, match="reference.tt_025C_1v80.csv: line 4: "):
        report.sky130_document([SKY130])


def test_left_out_sky130_corner_gives_its_reason_and_no_median(tmp_path, monkeypatch):
    sky130_build(tmp_path, monkeypatch, "kit median 20.65% against the 10% for extracted netlists")
    lines = report.sky130_document([SKY130])
    row = next(line for line in lines if line.startswith(f"| {SKY130} |"))
    assert ("| corner left out: kit median 20.65% against the 10% for extracted netlists | none | none | "
            "0.222 (inv_1) |") in row
    assert "at commit abc1234. The library is not written, so signoff has no table to compare with the kit's." \
        in "\n".join(lines)
    assert not any("reference check, |own - kit|" in line for line in lines)


def kit_bins(tmp_path, rows):
    path = tmp_path / "build" / "signoff" / SKY130 / "models" / "reference.tt_025C_1v80.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(rows) + "\n")
    lines = report.kit_histogram(report.kit_comparison("sky130hd", "tt_025C_1v80"))
    headings = [cell.strip() for cell in lines[0].strip("|").split("|")]
    return {cells[0]: dict(zip(headings[1:], map(int, cells[1:])))
            for cells in ([cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:])}


def test_kit_histogram_puts_exactly_five_percent_in_the_bin_above(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with open(SKY130_REFERENCE) as handle:
        header, *rows = handle.read().splitlines()
    for order in (rows, rows[::-1]):
        bins = kit_bins(tmp_path, [header, *order])
        assert bins["below 5"] == {"cell_rise": 0, "rise_transition": 0, "cell_fall": 1, "fall_transition": 0,
                                   "all": 1}
        assert bins["5 to 10"] == {"cell_rise": 2, "rise_transition": 0, "cell_fall": 1, "fall_transition": 0,
                                   "all": 3}
        assert bins["20 to 25"]["fall_transition"] == 1
        assert bins["50 and above"]["rise_transition"] == 1
        assert sum(row["all"] for row in bins.values()) == len(rows)


def test_report_writes_sky130_md_alone_for_sky130_variants(tmp_path, monkeypatch):
    sky130_build(tmp_path, monkeypatch)
    assert report.write([SKY130], str(tmp_path / "reports")) == 0
    assert sorted(path.name for path in (tmp_path / "reports").iterdir()) == ["sky130.md"]
