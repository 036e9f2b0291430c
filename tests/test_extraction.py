import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from obringdelay import extraction

CELLS = [f"sky130_fd_sc_hd__inv_{size}" for size in (1, 2, 4, 8, 16)]
INVERTER = "sky130_fd_sc_hd__inv_1"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

SIZES_DECK = """* extracted inv_1 device sizes
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {netlist}
vpwr vpwr 0 1.8
va a 0 0
x1 a 0 0 vpwr vpwr y {cell}
.control
op
print @m.x1.x0.m{nfet}[w] @m.x1.x0.m{nfet}[l] @m.x1.x1.m{pfet}[w] @m.x1.x1.m{pfet}[l]
.endc
.end
"""


def read(path):
    with open(path) as handle:
        return handle.read()


def mag_listing():
    folder = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "mag")
    return sorted((entry.name, entry.stat().st_size, entry.stat().st_mtime_ns) for entry in os.scandir(folder))


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    return dict(zip(CELLS, extraction.extract_cells(CELLS, str(folder), "tt")))


# extracted netlists

@pytest.mark.ngspice
def test_ngspice_reads_the_inv_1_sizes_in_micrometres(extracted, tmp_path):
    netlist = extracted[INVERTER]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "deck.sp").write_text(SIZES_DECK.format(pdk_root=os.environ["PDK_ROOT"], netlist=netlist,
                                                        cell=INVERTER, nfet=NFET, pfet=PFET))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    printed = dict(re.findall(r"^(@\S+)\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE))
    expected = {f"@m.x1.x0.m{NFET}[w]": 0.65e-6, f"@m.x1.x0.m{NFET}[l]": 0.15e-6,
                f"@m.x1.x1.m{PFET}[w]": 1e-6, f"@m.x1.x1.m{PFET}[l]": 0.15e-6}
    for name, value in expected.items():
        assert name in printed, f"ngspice printed no {name}\n{result.stdout[-2000:]}"
        assert float(printed[name]) == pytest.approx(value, rel=1e-12, abs=0)


def test_inv_1_has_two_devices_with_their_resistors_and_capacitors(extracted):
    text = read(extracted[INVERTER])
    assert extraction.ports(text, INVERTER) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert extraction.device_sizes(text) == {NFET: [(0.65, 0.15)], PFET: [(1.0, 0.15)]}
    # 15 capacitors between the six nets, one to the substrate for each of the 9 nodes that extresist splits off,
    # and 11 resistors
    assert extraction.capacitor_count(text) == 24
    assert extraction.resistor_count(text) == 11


@pytest.mark.parametrize("cell", CELLS)
def test_every_inverter_has_both_device_types(extracted, cell):
    path = extracted[cell]
    assert os.path.basename(path) == f"{cell}.spice"
    text = read(path)
    sizes = extraction.device_sizes(text)
    assert set(sizes) == {NFET, PFET}
    assert all(width > 0 and length > 0 for devices in sizes.values() for width, length in devices)
    widths = {model: sum(width for width, _ in devices) for model, devices in sizes.items()}
    print(f"{cell}: {NFET} {len(sizes[NFET])} devices, {widths[NFET]:g} um; "
          f"{PFET} {len(sizes[PFET])} devices, {widths[PFET]:g} um")


def test_the_kit_layout_folder_is_left_unchanged(tmp_path):
    before = mag_listing()
    extraction.extract_cell(INVERTER, str(tmp_path), "tt")
    assert mag_listing() == before
    assert not [name for name, _, _ in before if not name.endswith(".mag")]
    assert (tmp_path / "magic" / "tt" / INVERTER / f"{INVERTER}.ext").is_file()


def test_an_unchanged_netlist_is_not_rewritten(tmp_path):
    path = extraction.extract_cell(INVERTER, str(tmp_path), "tt")
    os.utime(path, ns=(0, 0))
    assert extraction.extract_cell(INVERTER, str(tmp_path), "tt") == path
    assert os.stat(path).st_mtime_ns == 0


def test_corners_extracted_side_by_side_each_run_in_their_own_folder(tmp_path):
    # make -j characterises two sky130 corners at once, and each extracts the same cells into one netlist folder
    with ThreadPoolExecutor(2) as pool:
        paths = list(pool.map(lambda corner: extraction.extract_cell(INVERTER, str(tmp_path), corner),
                              ("tt_025C_1v80", "ss_100C_1v60")))
    assert paths == [str(tmp_path / f"{INVERTER}.spice")] * 2
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        assert read(str(tmp_path / "magic" / corner / INVERTER / f"{INVERTER}.spice"))
    assert extraction.resistor_count(read(paths[0])) == 11
    assert sorted(os.listdir(tmp_path)) == ["magic", f"{INVERTER}.spice"]


def test_repeated_extractions_give_the_same_text(tmp_path):
    texts = {read(extraction.extract_cell(INVERTER, str(tmp_path / str(run)), "tt")) for run in range(4)}
    assert len(texts) == 1


def test_capacitors_and_resistors_are_sorted_and_numbered_from_zero():
    text = (f".subckt {INVERTER} A VGND VPWR Y\nX0 Y.t0 A VGND VGND {NFET} w=0.65 l=0.15\n"
            "R0 Y Y.t0 152.889\nR1 VGND VGND.t0 166.951\n"
            "C0 VPWR A 0.04571f\nC1 VGND VPWR 0.03401f\nC2 Y A 0.0476f\n.ends\n")
    assert extraction.sort_elements(text) == (
        f".subckt {INVERTER} A VGND VPWR Y\nX0 Y.t0 A VGND VGND {NFET} w=0.65 l=0.15\n"
        "R0 VGND VGND.t0 166.951\nR1 Y Y.t0 152.889\n"
        "C0 VGND VPWR 0.03401f\nC1 VPWR A 0.04571f\nC2 Y A 0.0476f\n.ends\n")


# missing inputs

def test_a_missing_cell_names_its_layout(tmp_path):
    layout = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "mag",
                          "sky130_fd_sc_hd__nokit_1.mag")
    with pytest.raises(extraction.ExtractionError, match=re.escape(layout)):
        extraction.extract_cell("sky130_fd_sc_hd__nokit_1", str(tmp_path), "tt")


def test_missing_magic_is_named(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(extraction.ExtractionError, match="magic is not on PATH"):
        extraction.extract_cell(INVERTER, str(tmp_path), "tt")


def test_missing_pdk_root_is_named(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(extraction.ExtractionError, match="PDK_ROOT is not set"):
        extraction.extract_cell(INVERTER, str(tmp_path), "tt")


def test_a_missing_magic_startup_file_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    rc = os.path.join(str(tmp_path), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    with pytest.raises(extraction.ExtractionError, match=re.escape(rc)):
        extraction.extract_cell(INVERTER, str(tmp_path), "tt")


# magic failures, with magic stood in for by a shell script

def stand_in_magic(folder, monkeypatch, body):
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "magic"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_a_failing_magic_gives_its_status_and_last_lines(tmp_path, monkeypatch):
    stand_in_magic(tmp_path, monkeypatch, "echo loading\necho 'extract.tcl: broken layout' >&2\nexit 1\n")
    with pytest.raises(extraction.ExtractionError, match=r"exited with 1\n(.|\n)*broken layout"):
        extraction.extract_cell(INVERTER, str(tmp_path), "tt")


def test_a_magic_that_writes_no_netlist_fails(tmp_path, monkeypatch):
    stand_in_magic(tmp_path, monkeypatch, "echo exttospice finished.\n")
    with pytest.raises(extraction.ExtractionError, match=f"wrote no .*{INVERTER}.spice"):
        extraction.extract_cell(INVERTER, str(tmp_path), "tt")


def test_a_netlist_without_ends_fails(tmp_path, monkeypatch):
    stand_in_magic(tmp_path, monkeypatch, f"printf '.subckt {INVERTER} A Y\\nX0 Y A VGND VNB {NFET} w=0.65 l=0.15\\n'"
                                          f" > {INVERTER}.spice\n")
    with pytest.raises(extraction.ExtractionError, match="has no .ends"):
        extraction.extract_cell(INVERTER, str(tmp_path), "tt")


# garbled netlists

def test_a_line_magic_does_not_write_fails():
    with pytest.raises(extraction.ExtractionError, match="not understood: L0 A Y 10n"):
        extraction.device_sizes(f".subckt {INVERTER} A Y\nL0 A Y 10n\n.ends\n")
    with pytest.raises(extraction.ExtractionError, match="resistor line not understood: R0 A Y"):
        extraction.resistor_count(f".subckt {INVERTER} A Y\nR0 A Y\n.ends\n")


def test_a_device_without_a_width_fails():
    with pytest.raises(extraction.ExtractionError, match="without a model, w or l"):
        extraction.device_sizes(f"X0 Y A VGND VNB {NFET} l=0.15\n")


def test_a_width_with_a_unit_fails():
    with pytest.raises(extraction.ExtractionError, match="not a plain number"):
        extraction.device_sizes(f"X0 Y A VGND VNB {NFET} w=0.65u l=0.15\n")
