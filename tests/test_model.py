import pytest

from stilmon.model import Corner, deck_text, parse_figures, read_codes


def test_figures_take_the_last_value():
    text = "iup_na = 199.9\nitmp                =  -1.8e-07 from=  2.2e-05\niup_na = 200.1\nnoise\n"
    assert parse_figures(text) == {"iup_na": 200.1, "itmp": -1.8e-07}


def test_figures_skip_words():
    assert parse_figures("trial 0 od 1m dout 1.8\nstatus = failed\n") == {}


def test_deck_text_puts_header_first_and_overrides_last(tmp_path):
    corner = Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    lines = deck_text("benches/comp_decision.sp", corner, params={"full": 0}).splitlines()
    assert lines[0].startswith("stilmon_comp decision")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert lines[-2:] == [".param full=0", ".end"]
    assert lines.index(".param full=1") < lines.index(".param full=0")


def write(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    return path


def test_codes_read_in_order(tmp_path):
    path = write(tmp_path, "0 13 -1.8e-07\n1 243 1.8e-07\n")
    assert read_codes(path, 2) == ([13, 243], [-1.8e-07, 1.8e-07])


@pytest.mark.parametrize("text,count", [
    ("0 13 -1.8e-07\n", 2),               # short record
    ("0 13 -1.8e-07\n2 14 0\n", 2),       # a conversion missing
    ("0 13\n1 14 0\n", 2),                # a field missing
    ("0 1x 0\n", 1),                      # garbled code
    ("0 256 0\n", 1),                     # code out of range
])
def test_bad_code_record_fails(tmp_path, text, count):
    with pytest.raises(ValueError):
        read_codes(write(tmp_path, text), count)


def test_missing_code_record_fails(tmp_path):
    with pytest.raises(ValueError):
        read_codes(tmp_path / "none.txt", 1)
