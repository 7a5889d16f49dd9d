import pytest

from knit_corners import extraction
from knit_corners.extraction import ExtractionError

KIT_ORDER = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
EXTRACTED = """* NGSPICE file created from sky130_fd_sc_hd__inv_8.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_8 VNB VPB VGND VPWR Y A
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
C0 Y VPB 0.03479f
C1 Y A 0.82932f
C2 VGND VNB 0.5p $ **FLOATING
.ends
"""


def test_reordered_ports_are_put_in_the_kit_order():
    text = extraction.reorder_ports(EXTRACTED, "sky130_fd_sc_hd__inv_8", KIT_ORDER)
    assert ".subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\n" in text
    assert text.count("\nX") == 2 and "C2 VGND VNB 0.5p" in text


def test_wrapped_subckt_line_is_read_whole():
    wrapped = EXTRACTED.replace("VNB VPB VGND VPWR Y A\n", "VNB VPB VGND\n+ VPWR Y A\n")
    text = extraction.reorder_ports(wrapped, "sky130_fd_sc_hd__inv_8", KIT_ORDER)
    assert ".subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\nX0" in text


@pytest.mark.parametrize("ports, message", [("VNB VPB VGND VPWR Y", "missing A"),
                                            ("VNB VPB VGND VPWR Y A B", "extra B"),
                                            ("VNB VPB VGND VPWR Y A A", "repeated A")])
def test_another_set_of_ports_fails_by_name(ports, message):
    text = EXTRACTED.replace("VNB VPB VGND VPWR Y A\n", f"{ports}\n")
    with pytest.raises(ExtractionError, match=rf"sky130_fd_sc_hd__inv_8: the extracted ports differ .*{message}"):
        extraction.reorder_ports(text, "sky130_fd_sc_hd__inv_8", KIT_ORDER)


def test_netlist_without_the_cell_fails():
    with pytest.raises(ExtractionError, match="has no .subckt sky130_fd_sc_hd__inv_1"):
        extraction.reorder_ports(EXTRACTED, "sky130_fd_sc_hd__inv_1", KIT_ORDER)


def test_summary_counts_devices_and_capacitance():
    devices, capacitors, total = extraction.summary(EXTRACTED)
    assert (devices, capacitors) == (2, 3)
    assert total * 1e15 == pytest.approx(0.03479 + 0.82932 + 500)


def test_fix_ports_rewrites_the_file_in_place(tmp_path):
    path = tmp_path / "sky130_fd_sc_hd__inv_8.spice"
    path.write_text(EXTRACTED)
    assert extraction.fix_ports(path) == KIT_ORDER
    assert ".subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\n" in path.read_text()


def test_missing_file_fails(tmp_path):
    with pytest.raises(Exception, match="sky130_fd_sc_hd__inv_8.spice"):
        extraction.fix_ports(tmp_path / "sky130_fd_sc_hd__inv_8.spice")


def test_netlist_pattern_names_the_cell(tmp_path):
    from knit_corners import kit
    path = tmp_path / "sky130_fd_sc_hd__inv_8.spice"
    path.write_text(extraction.reorder_ports(EXTRACTED, "sky130_fd_sc_hd__inv_8", KIT_ORDER))
    text, ports = kit.SKY130HD.cell_subcircuit("sky130_fd_sc_hd__inv_8", str(tmp_path / "{cell}.spice"))
    assert ports == KIT_ORDER and "C1 Y A 0.82932f" in text


def test_missing_extracted_netlist_fails_char_in_one_line(tmp_path, capsys):
    from knit_corners.cli import main
    cells = tmp_path / "cells.txt"
    cells.write_text("sky130_fd_sc_hd__inv_8\n")
    assert main(["char", "--netlist", "extracted", "--corner", "tt:1.80V:25C", "--cells", str(cells), "--out",
                 str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert err == (f"knit-corners: error: the netlist {tmp_path}/extracted/sky130_fd_sc_hd__inv_8.spice of "
                   f"sky130_fd_sc_hd__inv_8 is missing\n")


def test_extracted_input_capacitance_against_its_second_method(tmp_path):
    # inv_8's A on its own extraction: the charge figure and the mean AC admittance agree within
    # 5%, and a charge figure twice as large would fail the comparison
    import os
    import subprocess
    from pathlib import Path

    from knit_corners import capacitance
    from knit_corners.characterize import cell_arcs
    from knit_corners.corner import Corner
    from knit_corners.setup import CharacterisationError, make_setup, read_facts
    from knit_corners.spice import Runner

    cell = "sky130_fd_sc_hd__inv_8"
    out = tmp_path / f"{cell}.spice"
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    script = Path(__file__).parent.parent / "extract" / "extract_cell.tcl"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], stdin=subprocess.DEVNULL,
                   capture_output=True, check=True, env={**os.environ, "CELL": cell, "OUT": str(out)})
    extraction.fix_ports(out)
    setup = make_setup(Corner("tt", 1.8, 25), str(tmp_path / "{cell}.spice"))
    facts = read_facts(cell, setup.grid_source, setup.netlist)
    assert extraction.summary(facts.subcircuit)[:2] == (16, 15)
    found = capacitance.measure_inputs(setup, Runner(tmp_path, workers=2), [facts], {cell: cell_arcs(facts)})
    entry = found[cell]["A"]
    assert entry["apart_percent"] < capacitance.AGREEMENT_PERCENT
    with pytest.raises(CharacterisationError, match="apart"):
        capacitance.compare_methods("A", 2 * entry["capacitance"], entry["ac_capacitance"], 1e-12)
