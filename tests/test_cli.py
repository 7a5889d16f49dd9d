import pytest

from knit_corners.cli import _negative_values, parser, read_cell_list
from knit_corners.characterize import CharacterisationError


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


def test_empty_cell_list_fails(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("# nothing\n")
    with pytest.raises(CharacterisationError, match="no cells"):
        read_cell_list(path)


def test_missing_cell_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_cell_list(tmp_path / "absent.txt")
