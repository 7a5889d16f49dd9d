import re
from pathlib import Path

import pytest

from knit_corners.corner import parse_corner
from knit_corners.liberty.header import HeaderError, parse_header, rewrite_header, thresholds, units

SHIPPED = (Path(__file__).parent / "cases" / "header_tt.lib").read_text()
SLEWS = [0.01, 0.5, 10.0]


def rewritten(corner="tt:1.40V:-40C"):
    return rewrite_header(SHIPPED, parse_corner(corner), SLEWS, 1 / 0.6)


def test_names_follow_the_corner():
    text = rewritten()
    assert text.startswith('library ("sky130_fd_sc_hd__tt_n40C_1v40")')
    assert 'default_operating_conditions : "tt_n40C_1v40"' in text
    assert 'operating_conditions ("tt_n40C_1v40")' in text
    assert "tt_025C_1v80" not in text


def test_conditions_follow_the_corner():
    library = parse_header(rewritten())
    conditions = library.get_groups("operating_conditions")[0]
    assert float(conditions["voltage"]) == 1.4
    assert float(conditions["temperature"]) == -40
    assert float(library["nom_voltage"]) == 1.4
    assert float(library["nom_temperature"]) == -40
    assert float(library["default_max_transition"]) == SLEWS[-1]


def test_every_supply_follows_the_corner():
    shipped = dict(re.findall(r'voltage_map\("(\w+)", ([-0-9.]+)\)', SHIPPED))
    supplies = dict(re.findall(r'voltage_map\("(\w+)", ([-0-9.]+)\)', rewritten()))
    assert set(supplies) == set(shipped)
    for name, level in shipped.items():
        assert float(supplies[name]) == (1.4 if float(level) > 0 else 0.0), name


def test_wire_loads_dropped():
    text = rewritten()
    assert "wire_load" not in text


def test_driver_waveform_spans_the_new_slews():
    library = parse_header(rewritten())
    (waveform,) = library.get_groups("normalized_driver_waveform")
    assert [float(x) for x in waveform.get_array("index_1").flatten()] == SLEWS
    assert float(waveform.get_array("values")[-1][-1]) == pytest.approx(10.0 / 0.6)


def test_thresholds_and_units_read():
    library = parse_header(SHIPPED)
    assert thresholds(library)["slew_upper_threshold_pct_rise"] == 80
    assert units(library) == {"time": 1e-9, "power": 1e-9, "capacitance": 1e-12}


def test_header_without_voltage_map_fails():
    with pytest.raises(HeaderError, match="voltage_map"):
        rewrite_header(re.sub(r".*voltage_map.*\n", "", SHIPPED), parse_corner("tt:1.40V:-40C"), SLEWS, 1)


def test_header_without_threshold_fails():
    text = re.sub(r".*slew_derate_from_library.*\n", "", SHIPPED)
    with pytest.raises(HeaderError, match="slew_derate_from_library"):
        thresholds(parse_header(text))


# OUR OWN DATE AND REVISION

def test_date_and_revision_are_ours_on_both_kits():
    from test_kit import SG13G2_HEADER

    sky130 = rewrite_header(SHIPPED, parse_corner("tt:1.40V:-40C"), SLEWS, 1 / 0.6, date="2026-12-24")
    sg13g2 = rewrite_header(SG13G2_HEADER, parse_corner("tt:1.08V:-40C", "ihp-sg13g2"), SLEWS, 1 / 0.6,
                            date="2026-12-24")
    for text in (sky130, sg13g2):
        library = parse_header(text[text.index("library ("):])
        assert str(library["date"]).strip('"') == "2026-12-24"
        assert str(library["revision"]).strip('"') == "knit-corners 0.1.0"
        assert text.count("revision") == 1 and text.count(" date ") == 1
    assert sg13g2.lstrip().startswith("/*")


def test_two_revisions_in_a_header_fail():
    text = SHIPPED.replace("    delay_model", "    revision : 2;\n    revision : 3;\n    delay_model", 1)
    with pytest.raises(HeaderError, match="2 revision attributes"):
        rewrite_header(text, parse_corner("tt:1.40V:-40C"), SLEWS, 1 / 0.6)
