from pathlib import Path

import pytest

from knit_corners.cli import _negative_values, main, parser, read_cell_list
from knit_corners.setup import CharacterisationError, read_facts

CASES = Path(__file__).parent / "cases"


def parse(words):
    return parser().parse_args(_negative_values(words))


def test_char_command_of_the_specification():
    args = parse("char --corner tt:1.40V:-40C --cells cells.txt --out build/".split())
    assert args.corner == ["tt:1.40V:-40C"]
    assert args.cells == "cells.txt"
    assert args.out == "build/"
    assert args.netlist == "kit"


def test_corner_option_repeats():
    args = parse("char --corner tt:1.80V:25C --corner tt:1.40V:-40C --cells c.txt".split())
    assert args.corner == ["tt:1.80V:25C", "tt:1.40V:-40C"]


def test_negative_value_joined_to_its_option():
    assert _negative_values(["--temps", "-40:125:5"]) == ["--temps=-40:125:5"]
    assert _negative_values(["-j", "2"]) == ["-j", "2"]


def test_merge_needs_an_output():
    with pytest.raises(SystemExit):
        parse(["merge", "a.lib"])


def test_cell_list_with_comments(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("# list\nsky130_fd_sc_hd__inv_8\n\nsky130_fd_sc_hd__nor4b_2  # four inputs\n")
    assert read_cell_list(path) == ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nor4b_2"]


def test_cell_named_twice_fails_in_one_line(tmp_path, capsys):
    path = tmp_path / "cells.txt"
    path.write_text("sky130_fd_sc_hd__inv_8\nsky130_fd_sc_hd__nor4b_2\nsky130_fd_sc_hd__inv_8  # again\n")
    with pytest.raises(CharacterisationError, match="names sky130_fd_sc_hd__inv_8 twice"):
        read_cell_list(path)
    assert main(["char", "--corner", "tt:1.40V:-40C", "--cells", str(path), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err == f"knit-corners: error: {path} names sky130_fd_sc_hd__inv_8 twice\n"


def test_empty_cell_list_fails(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("# nothing\n")
    with pytest.raises(CharacterisationError, match="no cells"):
        read_cell_list(path)


def test_missing_cell_list_fails(tmp_path, capsys):
    assert main(["char", "--corner", "tt:1.40V:-40C", "--cells", str(tmp_path / "absent.txt"),
                 "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("knit-corners: error: cannot read the cell list")
    assert error.count("\n") == 1


@pytest.mark.parametrize("cell, group", [("nokit_dff_1", "ff"), ("nokit_latch_table_1", "statetable")])
def test_sequential_cell_refused_by_name(cell, group):
    with pytest.raises(CharacterisationError, match=rf"{cell} is not combinational \(it has a {group} group\)"):
        read_facts(cell, CASES / "sequential.lib")


def test_kit_flip_flop_refused_in_one_line(tmp_path, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_text("sky130_fd_sc_hd__dfxtp_1\n")
    assert main(["char", "--corner", "tt:1.80V:25C", "--cells", str(cells), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error == "knit-corners: error: sky130_fd_sc_hd__dfxtp_1 is not combinational (it has a ff group)\n"


def test_merge_of_a_missing_file_fails_in_one_line(tmp_path, capsys):
    assert main(["merge", str(tmp_path / "absent.lib"), "-o", str(tmp_path / "out.lib")]) == 1
    assert capsys.readouterr().err.startswith("knit-corners: error:")


def test_help_describes_the_tool(capsys):
    with pytest.raises(SystemExit):
        main(["--help"])
    assert "Re-characterise sky130_fd_sc_hd combinational cells" in capsys.readouterr().out


@pytest.mark.parametrize("option", ["--report", "--record"])
def test_own_points_take_no_report_and_no_record(tmp_path, capsys, option):
    assert main(["standin-check", "signoff/sky130hd.toml", "--own-points", "tt_n40C_1v40", option,
                 str(tmp_path / "file.json")]) == 1
    assert capsys.readouterr().err == "knit-corners: error: --own-points reads no report and writes no record\n"
