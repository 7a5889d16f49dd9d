import pytest

from knit_corners.pending import PendingError, accuracy_rows, main, read_rows


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_read_and_printed(tmp_path, capsys):
    path = write(tmp_path, "# open items\nknit:unbuilt:leak  the leak command is not built yet\n\n")
    assert read_rows(path) == [("knit:unbuilt:leak", "the leak command is not built yet")]
    assert main([str(path)]) == 0
    assert "knit:unbuilt:leak" in capsys.readouterr().out


@pytest.mark.parametrize("key", ["sky130hd:arcs", "sky130hd:arcs:sky130_fd_sc_hd__inv_8/*",
                                 "sky130hd:reference", "knit:accuracy:leakage"])
def test_accuracy_row_fails(tmp_path, key):
    path = write(tmp_path, f"knit:unbuilt:vth  not built yet\n{key}  misses by 6%\n")
    assert accuracy_rows(read_rows(path)) == [(key, "misses by 6%")]
    assert main([str(path)]) == 1


@pytest.mark.parametrize("key", ["sky130hd:liberty:sky130_fd_sc_hd__fa_1/tt_n40C_1v40/present",
                                 "knit:unbuilt:arcsine", "knit:unbuilt:reference_histograms"])
def test_other_rows_pass(tmp_path, key):
    assert accuracy_rows(read_rows(write(tmp_path, f"{key}  left out\n"))) == []


@pytest.mark.parametrize("text", ["knit:unbuilt:leak\n", "no-colon  reason\n"])
def test_garbled_row_fails(tmp_path, text):
    path = write(tmp_path, text)
    with pytest.raises(PendingError, match="cannot read"):
        read_rows(path)
    assert main([str(path)]) == 1


def test_missing_list_fails(tmp_path):
    assert main([str(tmp_path / "pending")]) == 1
