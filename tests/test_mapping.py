import json
from pathlib import Path

import pytest

from knit_corners import kit
from knit_corners.checks import mapping
from knit_corners.checks.mapping import MappingError

CASE_LIBRARY = Path(__file__).parent / "cases" / "paths" / "case.lib"
SCRIPTS = Path(__file__).parent.parent / "synth"
LIBRARY = {f"{kit.SKY130HD.library}__{name}" for name in ("a221oi_1", "mux2i_1", "nor4b_2", "inv_8", "buf_1", "nand2_1")}
COMPLEX = kit.SKY130HD.mapping_cells


def test_good_mapping_has_no_fault():
    counts = {f"{kit.SKY130HD.library}__a221oi_1": 1, kit.SKY130HD.nand2: 9, f"{kit.SKY130HD.library}__inv_8": 4}
    assert mapping.judge_cells(counts, LIBRARY, COMPLEX) == []


def test_generic_cell_fails():
    faults = mapping.judge_cells({"$_AND_": 2, f"{kit.SKY130HD.library}__inv_8": 1}, LIBRARY, COMPLEX)
    assert faults == ["cells that the library lacks: $_AND_ (2)"]


def test_no_complex_cell_fails():
    faults = mapping.judge_cells({kit.SKY130HD.nand2: 12, kit.SKY130HD.buffer: 1}, LIBRARY, COMPLEX)
    assert len(faults) == 1 and faults[0].startswith("none of")


def test_empty_netlist_fails():
    assert "the mapped netlist holds no cell" in mapping.judge_cells({}, LIBRARY, COMPLEX)


def test_counts_read(tmp_path):
    path = tmp_path / "cells.json"
    path.write_text(json.dumps({"modules": {"\\map_small": {"num_cells_by_type": {kit.SKY130HD.nand2: 3}}}}))
    assert mapping.cell_counts(path, "map_small") == {kit.SKY130HD.nand2: 3}


@pytest.mark.parametrize("text", [
    None,                                                                      # missing
    "{",                                                                       # not JSON
    json.dumps({"modules": {"\\other": {"num_cells_by_type": {}}}}),           # another top
    json.dumps({"modules": {"\\map_small": {"num_cells_by_type": {kit.SKY130HD.nand2: "3"}}}}),
    json.dumps({"modules": {"\\map_small": {}}}),
])
def test_garbled_counts_fail(tmp_path, text):
    path = tmp_path / "cells.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MappingError):
        mapping.cell_counts(path, "map_small")


def test_yosys_warnings_but_not_abc_notes():
    output = ("ABC: Warning: The network is combinational.\n"
              "Warning: Wire map_small.x is used but has no driver.\n")
    assert mapping.yosys_faults(output) == ["Warning: Wire map_small.x is used but has no driver."]
    assert mapping.yosys_faults("ABC: Warning: Detected 1 multi-output cells.\n") == []


STA = """Startpoint: x[1] (input port clocked by virtual)
Endpoint: total[1] (output port clocked by virtual)
Path Group: virtual
                                       0.799799   data arrival time
"""


def test_worst_path_read():
    assert mapping.worst_path(STA) == {"start": "x[1]", "end": "total[1]", "arrival": 0.799799}


@pytest.mark.parametrize("output", ["Warning: lib.lib line 3, unknown attribute.\n" + STA, "No paths found.\n", ""])
def test_worst_path_fails(output):
    with pytest.raises(MappingError):
        mapping.worst_path(output)


def test_library_without_the_kit_buffer_fails(tmp_path):
    library = tmp_path / "small.lib"
    library.write_text('library (small) {\n  cell ("%s") {\n    area : 1;\n  }\n}\n' % kit.SKY130HD.nand2)
    with pytest.raises(MappingError, match="buf_1"):
        mapping.map_library(library, "design.v", "map_small", {}, tmp_path / "out", kit.SKY130HD)


def test_missing_library_fails(tmp_path):
    with pytest.raises(MappingError):
        mapping.library_cells(tmp_path / "none.lib")


# EQUIVALENCE ON THE CASE LIBRARY

RTL = "module small (input a, b, c, output y);\n  assign y = ~(~(a & b) & c);\nendmodule\n"
GATES = ("module small (a, b, c, y);\n  input a, b, c;\n  output y;\n  wire n1;\n"
         "  case_nand2 g1 (.A(a), .B(b), .Y(n1));\n  case_nand2 g2 (.A(n1), .B(c), .Y(y));\nendmodule\n")


@pytest.mark.parametrize("netlist, proven", [(GATES, True), (GATES.replace(".B(c)", ".B(a)"), False)])
def test_equivalence(tmp_path, netlist, proven):
    (tmp_path / "small.v").write_text(RTL)
    (tmp_path / "mapped.v").write_text(netlist)
    prove = lambda: mapping.prove_equivalent(tmp_path / "small.v", "small", CASE_LIBRARY, tmp_path / "mapped.v",
                                             SCRIPTS / "equiv.tcl", tmp_path)
    if proven:
        prove()
    else:
        with pytest.raises(MappingError):
            prove()
