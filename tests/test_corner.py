import pytest

from knit_corners.corner import Corner, CornerError, parse_corner, parse_corner_name


@pytest.mark.parametrize("text, name", [
    ("tt:1.40V:-40C", "tt_n40C_1v40"),
    ("tt:1.80V:25C", "tt_025C_1v80"),
    ("tt:1.80V:125C", "tt_125C_1v80"),
    ("tt:1.00V:0C", "tt_000C_1v00"),
    ("tt:1.95V:100C", "tt_100C_1v95"),
])
def test_names(text, name):
    corner = parse_corner(text)
    assert corner.name == name
    assert parse_corner_name(name) == corner


@pytest.mark.parametrize("text", ["tt:1.80V:-40.1C", "tt:1.80V:125.1C", "tt:0.99V:25C", "tt:1.96V:25C"])
def test_outside_limits_refused(text):
    with pytest.raises(CornerError, match="outside"):
        parse_corner(text)


@pytest.mark.parametrize("text", ["tt:1.80V:-40C", "tt:1.80V:125C", "tt:1.0V:25C", "tt:1.95V:25C"])
def test_limits_accepted(text):
    parse_corner(text)


@pytest.mark.parametrize("text", ["", "tt", "tt:1.8:25C", "tt:1.80V:25", "tt:1.80V:25K", "TT:1.80V:25C",
                                  "tt:1.80V:25C:x", "tt:-1.8V:25C", "nokit:1.80V:25C"])
def test_garbled_refused(text):
    with pytest.raises(CornerError):
        parse_corner(text)


def test_unknown_process_refused():
    with pytest.raises(CornerError, match="process"):
        Corner("xx", 1.8, 25)


def test_garbled_name_refused():
    with pytest.raises(CornerError):
        parse_corner_name("tt_25C_1v8")
