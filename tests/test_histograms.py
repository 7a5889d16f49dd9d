import pytest

from knit_corners.studies import histograms
from knit_corners.studies.histograms import HistogramError

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def write(tmp_path, rows):
    path = tmp_path / "reference.tt_025C_1v80.csv"
    path.write_text(HEADER + "".join(f"{cell},A-Y,combinational,cell_rise,0 0,{own},{kit}\n" for cell, own, kit in rows))
    return path


def test_signed_error_in_both_orders(tmp_path):
    found = histograms.read_errors(write(tmp_path, [("inv", 90, 100), ("inv", 110, 100)]))
    assert found["inv"] == pytest.approx([-10.0, 10.0])


@pytest.mark.parametrize("error, where", [(-50.01, "below"), (-50.0, 0), (-45.01, 0), (-45.0, 1), (-0.01, 9),
                                          (0.0, 10), (49.99, 19), (50.0, "above")])
def test_bins_hold_their_lower_edge_and_the_tails_lie_outside(error, where):
    below, counts, above = histograms.histogram([error])
    assert len(counts) == 20
    if where == "below":
        assert (below, sum(counts), above) == (1, 0, 0)
    elif where == "above":
        assert (below, sum(counts), above) == (0, 0, 1)
    else:
        assert counts[where] == 1 and below == above == 0


def test_percentiles_of_a_known_set():
    median, low, high = histograms.percentiles(list(range(11)))
    assert (median, low, high) == (5.0, 1.0, 9.0)


@pytest.mark.parametrize("text, message", [
    (HEADER + "inv,A-Y,combinational,cell_rise,0 0,x,100\n", "line 2: garbled figures"),
    (HEADER + "inv,A-Y,combinational,cell_rise,0 0,10,0\n", "line 2: no error against a kit figure"),
    ("cell,arc,own_ps\ninv,A-Y,10\n", "has no column table, kit_ps"),
    (HEADER, "holds no table entry"),
])
def test_garbled_input_fails(tmp_path, text, message):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    with pytest.raises(HistogramError, match=message):
        histograms.read_errors(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(HistogramError, match="cannot read"):
        histograms.read_errors(tmp_path / "absent.csv")


def test_report_line_of_one_cell(tmp_path):
    found = histograms.read_errors(write(tmp_path, [("sky130_fd_sc_hd__inv_8", 90, 100)] * 3 +
                                        [("sky130_fd_sc_hd__inv_8", 200, 100)]))
    (title, line) = histograms.report_lines("sky130hd tt_025C_1v80", found)
    # the median size is of the errors' magnitudes, as signoff's kit median is
    assert line == ("  inv_8: 4 entries, median -10.0%, 10th -10.0%, 90th +67.0%, median size 10.0%; below -50%: 0; "
                    "-10:3; above +50%: 1")


def test_median_size_takes_magnitudes_in_both_orders(tmp_path):
    rows = [("inv", 80, 100), ("inv", 130, 100), ("inv", 95, 100)]
    for order in (1, -1):
        found = histograms.read_errors(write(tmp_path, rows[::order]))
        assert "median -5.0%" in histograms.report_lines("x", found)[1]
        assert "median size 20.0%" in histograms.report_lines("x", found)[1]


# THE KIT MEDIAN BY CELL AND TABLE KIND

def test_kit_median_of_a_five_entry_table_by_hand(tmp_path):
    path = tmp_path / "reference.ss_100C_1v60.csv"
    path.write_text(HEADER + "inv,A-Y,combinational,cell_rise,0 0,90,100\n"       # -10%
                             "inv,A-Y,combinational,cell_fall,0 1,130,100\n"      # +30%
                             "inv,A-Y,combinational,rise_transition,0 0,98,100\n"  # -2%
                             "nand,A-Y,combinational,cell_rise,0 0,105,100\n"      # +5%
                             "nand,A-Y,combinational,cell_rise,1 0,40,50\n")       # -20%
    found = histograms.kit_medians(histograms.read_entries(path))
    # sizes 10, 30, 2, 5, 20: the middle one is 10
    assert found["median"] == pytest.approx(10.0, rel=1e-12) and found["entries"] == 5
    assert found["cells"]["inv"] == {"size": pytest.approx(10.0), "signed": pytest.approx(-2.0), "entries": 3}
    # an even count takes the mean of the middle two: +5% and -20%
    assert found["cells"]["nand"]["signed"] == pytest.approx(-7.5) and found["cells"]["nand"]["size"] == pytest.approx(12.5)
    assert found["kinds"]["cell_rise"] == {"size": pytest.approx(10.0), "signed": pytest.approx(-10.0), "entries": 3}
    assert list(found["kinds"]) == ["cell_rise", "cell_fall", "rise_transition"]


def test_a_table_of_no_known_kind_fails(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text(HEADER + "inv,A-Y,combinational,rise_power,0 0,10,10\n")
    with pytest.raises(HistogramError, match="line 2: table 'rise_power' is none of"):
        histograms.read_entries(path)


def test_no_entries_have_no_median():
    with pytest.raises(HistogramError, match="no table entry"):
        histograms.kit_medians([])
