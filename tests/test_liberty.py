from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from knit_corners.cells import combinational_arcs, input_states, when_string
from knit_corners.characterize import ArcModel, CellModel
from knit_corners.cli import write_libraries
from knit_corners.corner import parse_corner
from knit_corners.liberty.header import rewrite_header
from knit_corners.liberty.merge import MergeError, merge
from knit_corners.liberty.writer import library_text
from knit_corners.setup import CellFacts

SHIPPED = (Path(__file__).parent / "cases" / "header_tt.lib").read_text()
SLEWS = [0.01, 0.3, 1.2]
LOADS = [0.0005, 0.01, 0.05, 0.2]
TABLES = ("cell_fall", "cell_rise", "fall_transition", "rise_transition")
PG_PINS = [("VGND", "primary_ground", "VGND"), ("VNB", "nwell", "VNB"), ("VPB", "pwell", "VPB"),
           ("VPWR", "primary_power", "VPWR")]


def header():
    return rewrite_header(SHIPPED, parse_corner("tt:1.40V:-40C"), SLEWS, 1 / 0.6)


def nor2_model(name, offset=0.0, remaining=()):
    cell = CellFacts(name, ["A", "B"], {"Y": "(!A&!B)"}, PG_PINS, [], "", 3.75 + offset, SLEWS, {"Y": LOADS})
    arcs = []
    for number, arc in enumerate(combinational_arcs("(!A&!B)", ["A", "B"], "Y")):
        # every value differs, across tables, arcs and cells
        tables = {name_: offset + 1 + number + 0.1 * index + np.arange(12.0).reshape(3, 4) / 100
                  for index, name_ in enumerate(TABLES)}
        arcs.append(ArcModel(arc, SLEWS, LOADS, tables, [], list(remaining)))
    capacitance = {"A": {"rise_capacitance": 0.0021, "fall_capacitance": 0.0023, "capacitance": 0.0022},
                   "B": {"rise_capacitance": 0.0024, "fall_capacitance": 0.0026, "capacitance": 0.0025}}
    leakage = [(when_string(levels), 0.001 * (k + 1) + offset) for k, levels in enumerate(input_states(["A", "B"]))]
    return CellModel(cell, arcs, capacitance, leakage, {"Y": 0.2})


def read_back(text):
    return {str(cell.args[0]).strip('"'): cell for cell in parse_liberty(text).get_groups("cell")}


def check_cell(group, model):
    assert float(group["area"]) == model.facts.area
    leakage = {str(g["when"]).strip('"'): float(g["value"]) for g in group.get_groups("leakage_power")}
    assert leakage == dict(model.leakage)
    pins = {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pin")}
    for name, values in model.capacitance.items():
        for key, value in values.items():
            assert float(pins[name][key]) == value
    timings = {str(timing["related_pin"]).strip('"'): timing for timing in pins["Y"].get_groups("timing")}
    assert sorted(timings) == ["A", "B"]
    for arc in model.arcs:
        timing = timings[arc.arc.related_pin]
        assert str(timing["timing_sense"]).strip('"') == "negative_unate"
        for name in TABLES:
            (table,) = timing.get_groups(name)
            assert list(table.get_array("index_1").flatten()) == SLEWS
            assert list(table.get_array("index_2").flatten()) == LOADS
            assert np.allclose(table.get_array("values"), arc.tables[name], rtol=1e-9, atol=0)


def test_written_cell_reads_back():
    model = nor2_model("sky130_fd_sc_hd__nor2_1")
    cells = read_back(library_text(header(), [model]))
    check_cell(cells["sky130_fd_sc_hd__nor2_1"], model)


def test_merged_library_reads_back(tmp_path):
    models = [nor2_model("sky130_fd_sc_hd__nor2_1"), nor2_model("sky130_fd_sc_hd__nor2_2", offset=10.0)]
    paths = []
    for model in models:
        paths.append(tmp_path / f"{model.facts.name}.lib")
        paths[-1].write_text(library_text(header(), [model]))
    text = merge(paths)
    assert text.count('lu_table_template ("del_1_3_4")') == 1
    cells = read_back(text)
    assert sorted(cells) == [model.facts.name for model in models]
    for model in models:
        check_cell(cells[model.facts.name], model)


def test_merge_refuses_another_header(tmp_path):
    model = nor2_model("sky130_fd_sc_hd__nor2_1")
    first, second = tmp_path / "a.lib", tmp_path / "b.lib"
    first.write_text(library_text(header(), [model]))
    other = rewrite_header(SHIPPED, parse_corner("tt:1.80V:125C"), SLEWS, 1 / 0.6)
    second.write_text(library_text(other, [nor2_model("sky130_fd_sc_hd__nor2_2")]))
    with pytest.raises(MergeError, match="another header"):
        merge([first, second])


def test_merge_takes_the_latest_date_of_cells_written_on_different_days(tmp_path):
    paths = []
    for day, name in (("2026-12-25", "sky130_fd_sc_hd__nor2_1"), ("2026-12-24", "sky130_fd_sc_hd__nor2_2")):
        paths.append(tmp_path / f"{name}.lib")
        head = rewrite_header(SHIPPED, parse_corner("tt:1.40V:-40C"), SLEWS, 1 / 0.6, date=day)
        paths[-1].write_text(library_text(head, [nor2_model(name)]))
    text = merge(paths)
    assert text.count(" date ") == 1 and 'date : "2026-12-25";' in text
    assert sorted(read_back(text)) == ["sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__nor2_2"]


def test_cell_past_the_bound_is_left_out(tmp_path):
    miss = {"arc": "A->Y", "table": "cell_rise", "slew": 0.5, "load": 0.1, "simulated": 1.0,
            "interpolated": 1.0502, "bound_ratio": 1.004}
    kept = nor2_model("sky130_fd_sc_hd__nor2_1", remaining=[{**miss, "bound_ratio": 0.9}])
    dropped = nor2_model("sky130_fd_sc_hd__nor2_2", remaining=[miss])
    stale = tmp_path / "sky130_fd_sc_hd__nor2_2.lib"
    stale.write_text("from an earlier run\n")
    written, left_out = write_libraries(tmp_path, header(), [kept, dropped])
    assert written == ["sky130_fd_sc_hd__nor2_1"]
    assert left_out == {"sky130_fd_sc_hd__nor2_2": [miss, miss]}
    assert (tmp_path / "sky130_fd_sc_hd__nor2_1.lib").is_file()
    assert not stale.exists()


def test_pending_row_leaves_a_cell_out_of_its_corner_only(tmp_path):
    from knit_corners.cli import main
    paths = []
    for name in ("sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__nor2_2"):
        paths.append(tmp_path / f"{name}.lib")
        paths[-1].write_text(library_text(header(), [nor2_model(name)]))
    record = tmp_path / "char.json"
    record.write_text('{"corner": "tt_025C_1v80", "left_out": {}, "left_out_groups": {}}')
    pending = tmp_path / "pending"
    pending.write_text("sky130hd:liberty:sky130_fd_sc_hd__nor2_2/tt_025C_1v80/present  tool: a reason\n"
                       "sky130hd:liberty:sky130_fd_sc_hd__nor2_1/tt_n40C_1v40/present  another corner\n")
    out = tmp_path / "lib.lib"
    assert main(["merge", *map(str, paths), "--record", str(record), "--pending", str(pending),
                 "--configuration", "sky130hd", "-o", str(out)]) == 0
    assert sorted(read_back(out.read_text())) == ["sky130_fd_sc_hd__nor2_1"]


@pytest.mark.parametrize("key, left_out", [
    ("sky130hd*:liberty:sky130_fd_sc_hd__nor2_2/tt_025C_1v80/present", ["sky130_fd_sc_hd__nor2_2"]),
    ("sky130hd:liberty:*nor2_2/*/present", ["sky130_fd_sc_hd__nor2_2"]),
    ("*:liberty:sky130_fd_sc_hd__nor2_*/*/present", ["sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__nor2_2"]),
    ("sky130hd:liberty:*nor2_2/tt_n40C_1v40/present", []),
    ("sky130hd_extracted:liberty:*/*/present", []),
    ("sky130hd:arcs:sky130_fd_sc_hd__nor2_2/*", []),
])
def test_pending_wildcards(key, left_out):
    from knit_corners.pending import pending_cells
    cells = ["sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__nor2_2"]
    assert pending_cells([(key, "tool: a reason")], ["sky130hd"], "tt_025C_1v80", cells) == left_out


def xor2_model():
    cell = CellFacts("sky130_fd_sc_hd__xor2_1", ["A", "B"], {"X": "(A^B)"}, PG_PINS, [], "", 8.75, SLEWS,
                     {"X": LOADS})
    arcs = []
    for number, arc in enumerate(combinational_arcs("(A^B)", ["A", "B"], "X")):
        tables = {name: 1 + number + 0.1 * index + np.arange(12.0).reshape(3, 4) / 100
                  for index, name in enumerate(TABLES)}
        arcs.append(ArcModel(arc, SLEWS, LOADS, tables, []))
    capacitance = {pin: {"rise_capacitance": 0.004, "fall_capacitance": 0.0042, "capacitance": 0.0041}
                   for pin in ("A", "B")}
    leakage = [(when_string(levels), 0.001 * (k + 1)) for k, levels in enumerate(input_states(["A", "B"]))]
    return CellModel(cell, arcs, capacitance, leakage, {"X": 0.2})


def test_two_sense_groups_of_a_pin_read_back():
    model = xor2_model()
    (group,) = read_back(library_text(header(), [model])).values()
    (pin,) = [pin for pin in group.get_groups("pin") if str(pin.args[0]).strip('"') == "X"]
    timings = {(str(t["related_pin"]).strip('"'), str(t["timing_sense"]).strip('"')): t
               for t in pin.get_groups("timing")}
    assert sorted(timings) == [("A", "negative_unate"), ("A", "positive_unate"),
                               ("B", "negative_unate"), ("B", "positive_unate")]
    for arc in model.arcs:
        timing = timings[(arc.arc.related_pin, arc.arc.timing_sense)]
        # the group's own states, so that case analysis and an SDF file tell the two groups apart
        other = "B" if arc.arc.related_pin == "A" else "A"
        level = {"positive_unate": "!", "negative_unate": ""}[arc.arc.timing_sense]
        assert str(timing["when"]).strip('"') == f"{level}{other}"
        assert str(timing["sdf_cond"]).strip('"') == f"{other} == 1'b{0 if level else 1}"
        for name in TABLES:
            (table,) = timing.get_groups(name)
            assert np.allclose(table.get_array("values"), arc.tables[name], rtol=1e-9, atol=0)


@pytest.mark.parametrize("rows, configuration, error", [
    ("no-key-here\n", ["--configuration", "sky130hd"], "cannot read the row"),
    ("knit:unbuilt:vth  not built yet\n", [], "--pending needs --configuration"),
])
def test_merge_with_a_garbled_pending_list_or_no_configuration_fails(tmp_path, capsys, rows, configuration, error):
    from knit_corners.cli import main
    path = tmp_path / "sky130_fd_sc_hd__nor2_1.lib"
    path.write_text(library_text(header(), [nor2_model("sky130_fd_sc_hd__nor2_1")]))
    record = tmp_path / "char.json"
    record.write_text('{"corner": "tt_025C_1v80", "left_out": {}, "left_out_groups": {}}')
    pending = tmp_path / "pending"
    pending.write_text(rows)
    assert main(["merge", str(path), "--record", str(record), "--pending", str(pending), *configuration,
                 "-o", str(tmp_path / "lib.lib")]) == 1
    assert error in capsys.readouterr().err


def test_disable_group_carries_scalar_zero_transitions():
    from knit_corners.cells import three_state_arcs

    cell = CellFacts("nokit_ebufn_1", ["A", "TE_B"], {"Z": "(A)"}, PG_PINS, [], "", 10.0, SLEWS, {"Z": LOADS},
                     three_state={"Z": "(TE_B)"})
    (disable,) = [arc for arc in three_state_arcs("(A)", "(TE_B)", ["A", "TE_B"], "Z")
                  if arc.timing_type == "three_state_disable"]
    tables = {"cell_rise": np.full((3, 4), 0.05), "cell_fall": np.full((3, 4), -0.02)}
    capacitance = {pin: {"rise_capacitance": 0.0017, "fall_capacitance": 0.0018, "capacitance": 0.00175}
                   for pin in ("A", "TE_B", "Z")}
    leakage = [(when_string(levels), 0.001) for levels in input_states(["A", "TE_B"])]
    model = CellModel(cell, [ArcModel(disable, SLEWS, LOADS, tables, [])], capacitance, leakage, {"Z": 0.2})
    library = parse_liberty(library_text(header(), [model]))
    (timing,) = library.get_groups("cell")[0].get_groups("pin")[-1].get_groups("timing")
    assert str(timing["timing_type"]).strip('"') == "three_state_disable"
    for name in ("rise_transition", "fall_transition"):
        (table,) = timing.get_groups(name)
        assert str(table.args[0]).strip('"') == "scalar"
        assert table.get_array("values").tolist() == [[0.0]]
    assert timing.get_groups("cell_fall")[0].get_array("values").tolist() == [[-0.02] * 4] * 3


# A DISABLE GROUP LEFT OUT

def ebufn_model(ambiguous=()):
    from knit_corners.cells import three_state_arcs

    cell = CellFacts("sky130_fd_sc_hd__ebufn_2", ["A", "TE_B"], {"Z": "(A)"}, PG_PINS, [], "", 10.0, SLEWS,
                     {"Z": LOADS}, three_state={"Z": "(TE_B)"})
    arcs = []
    for number, arc in enumerate(combinational_arcs("(A)", ["A", "TE_B"], "Z", "(TE_B)") +
                                 three_state_arcs("(A)", "(TE_B)", ["A", "TE_B"], "Z")):
        names = TABLES if arc.timing_type != "three_state_disable" else ("cell_rise", "cell_fall")
        tables = {name: 1 + number + 0.1 * index + np.arange(12.0).reshape(3, 4) / 100
                  for index, name in enumerate(names)}
        found = list(ambiguous) if arc.timing_type == "three_state_disable" else []
        arcs.append(ArcModel(arc, SLEWS, LOADS, tables, [], ambiguous=found))
    capacitance = {pin: {"rise_capacitance": 0.0017, "fall_capacitance": 0.0018, "capacitance": 0.00175}
                   for pin in ("A", "TE_B", "Z")}
    leakage = [(when_string(levels), 0.001) for levels in input_states(["A", "TE_B"])]
    return CellModel(cell, arcs, capacitance, leakage, {"Z": 0.2})


def timing_types(text):
    (cell,) = read_back(text).values()
    (pin,) = [pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == "Z"]
    return sorted(str(timing["timing_type"]).strip('"') for timing in pin.get_groups("timing"))


AMBIGUOUS = {"why": "ambiguous", "edge": "1 to Z", "slew": 0.3, "load": 0.01, "first_ps": 49.9, "last_ps": 108.0,
             "gap_ratio": 23.3}


def test_an_ambiguous_disable_group_leaves_the_rest_of_the_cell_written(tmp_path):
    from knit_corners.cli import left_out_groups
    models = [ebufn_model([AMBIGUOUS]), nor2_model("sky130_fd_sc_hd__nor2_1")]
    written, left_out = write_libraries(tmp_path, header(), models)
    assert written == ["sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__nor2_1"] and left_out == {}
    text = (tmp_path / "sky130_fd_sc_hd__ebufn_2.lib").read_text()
    assert timing_types(text) == ["combinational", "three_state_enable"]
    (group,) = left_out_groups(models, "kit", "tt_n40C_1v20")["sky130_fd_sc_hd__ebufn_2"]
    assert group["row"] == "knit:left_out:kit/sky130_fd_sc_hd__ebufn_2/tt_n40C_1v20/TE_B-Z/three_state_disable"
    assert (group["pin"], group["related_pin"], group["gap_ratio"]) == ("Z", "TE_B", 23.3)
    assert left_out_groups([ebufn_model()], "kit", "tt_n40C_1v20") == {}


def test_merge_strips_only_the_group_that_the_record_names(tmp_path):
    from knit_corners.cli import main
    paths = [tmp_path / "sky130_fd_sc_hd__ebufn_2.lib", tmp_path / "sky130_fd_sc_hd__nor2_1.lib"]
    paths[0].write_text(library_text(header(), [ebufn_model()]))
    paths[1].write_text(library_text(header(), [nor2_model("sky130_fd_sc_hd__nor2_1")]))
    assert timing_types(paths[0].read_text()) == ["combinational", "three_state_disable", "three_state_enable"]
    record = tmp_path / "char.json"
    record.write_text('{"corner": "tt_n40C_1v20", "left_out": {}, "left_out_groups": {"sky130_fd_sc_hd__ebufn_2": '
                      '[{"pin": "Z", "related_pin": "TE_B", "timing_type": "three_state_disable"}]}}')
    out = tmp_path / "lib.lib"
    assert main(["merge", *map(str, paths), "--record", str(record), "-o", str(out)]) == 0
    cells = read_back(out.read_text())
    assert sorted(cells) == ["sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__nor2_1"]
    pins = {str(pin.args[0]).strip('"'): pin for pin in cells["sky130_fd_sc_hd__ebufn_2"].get_groups("pin")}
    assert sorted(str(timing["timing_type"]).strip('"') for timing in pins["Z"].get_groups("timing")) == \
        ["combinational", "three_state_enable"]
    assert [float(pins[name]["capacitance"]) for name in ("A", "TE_B", "Z")] == [0.00175] * 3


@pytest.mark.parametrize("record", ['{"corner": "tt_n40C_1v20", "left_out": {}}',
                                    '{"corner": "tt_n40C_1v20", "left_out": {}, "left_out_groups": '
                                    '{"sky130_fd_sc_hd__ebufn_2": [{"pin": "Z"}]}}'])
def test_merge_with_a_record_without_its_groups_fails(tmp_path, capsys, record):
    from knit_corners.cli import main
    path = tmp_path / "sky130_fd_sc_hd__ebufn_2.lib"
    path.write_text(library_text(header(), [ebufn_model()]))
    (tmp_path / "char.json").write_text(record)
    assert main(["merge", str(path), "--record", str(tmp_path / "char.json"), "-o", str(tmp_path / "lib.lib")]) == 1
    assert "cannot read left-out cells and groups" in capsys.readouterr().err
