"""Reading and writing Liberty text."""

import math
import os
from pathlib import Path

import pytest

from fulcrum.liberty import LibertyError, number, parse, row, table

SMALL = (Path(__file__).parent / "cases" / "small.lib").read_text()
TABLE = '          values ("0.021, 0.310", \\\n                  "0.065, 0.402");\n'


def timing(text=SMALL):
    return parse(text).one("cell", "demo_inv_1").one("pin", "Y").one("timing")


def test_small_library():
    library = parse(SMALL)
    assert library.args == ["small"] and library.simple["time_unit"] == "1ns"
    assert library.complex["capacitive_load_unit"] == ["1.0, pf"]
    cell = library.one("cell", "demo_inv_1")
    assert cell.simple["area"] == "5.0048"
    assert cell.one("pin", "A").simple["capacitance"] == "0.00175"
    assert [pin.args for pin in cell.find("pin")] == [["A"], ["Y"]]
    assert timing().simple == {"related_pin": "A", "timing_sense": "negative_unate"}


def test_table():
    assert timing().table("cell_rise") == ([0.01, 0.5], [0.0005, 0.05], [[0.021, 0.31], [0.065, 0.402]])


@pytest.mark.parametrize("values", [
    'values ("0.021, 0.310");',
    'values ("0.021, 0.310", "0.065");',
    'values ("0.021, 0.310", "0.065, 0.402", "0.1, 0.5");',
])
def test_table_does_not_fit(values):
    with pytest.raises(LibertyError, match="do not fit"):
        timing(SMALL.replace(TABLE, values + "\n")).table("cell_rise")


@pytest.mark.parametrize("index", ['index_1 ("0.5, 0.01")', 'index_1 ("0.01, 0.01")', 'index_2 ("0.05, 0.0005")'])
def test_index_must_rise(index):
    text = SMALL.replace('index_1 ("0.01, 0.5")', index) if index.startswith("index_1") else SMALL.replace('index_2 ("0.0005, 0.05")', index)
    with pytest.raises(LibertyError, match="does not rise"):
        timing(text).table("cell_rise")


def test_one_dimensional_table():
    text = SMALL.replace('          index_2 ("0.0005, 0.05");\n', "").replace(TABLE, 'values ("0.021, 0.310");\n')
    assert timing(text).table("cell_rise") == ([0.01, 0.5], None, [[0.021, 0.31]])
    with pytest.raises(LibertyError, match="do not fit"):
        timing(text.replace('values ("0.021, 0.310")', 'values ("0.021, 0.310", "0.065, 0.402")')).table("cell_rise")
    with pytest.raises(LibertyError, match="do not fit"):
        timing(SMALL.replace('index_2 ("0.0005, 0.05")', 'index_2 ("")')).table("cell_rise")


def test_non_numeric_value():
    with pytest.raises(LibertyError, match="0.o65"):
        timing(SMALL.replace("0.065", "0.o65")).table("cell_rise")


def test_one_and_find():
    cell = parse(SMALL).one("cell")
    assert cell.find("pin", "Z") == []
    with pytest.raises(LibertyError, match="2 pin"):
        cell.one("pin")
    with pytest.raises(LibertyError, match="0 pin"):
        cell.one("pin", "Z")


@pytest.mark.parametrize("line_end", ["\\ \n", "\\\r\n"])
def test_continuation_with_trailing_blanks(line_end):
    assert timing(SMALL.replace("\\\n", line_end)).table("cell_rise")[2][1] == [0.065, 0.402]


@pytest.mark.parametrize("text", [
    SMALL.rsplit("}", 1)[0],
    SMALL + "}\n",
    SMALL.replace("area : 5.0048;", "area : 5.0048"),
    SMALL.replace('index_1 ("0.01, 0.5");', 'index_1 ("0.01, 0.5")'),
    SMALL + SMALL,
    "",
    "/* nothing */\n",
    'library (small) { a : "b ; }',
    "area : 1;\n" + SMALL,
])
def test_garbled_library(text):
    with pytest.raises(LibertyError):
        parse(text)


def test_writers():
    assert number(0.0015580) == "0.001558" and number(0) == "0" and number(2.5e-5) == "2.5000e-05"
    assert row([0.01, 1.5]) == '"0.01, 1.5"'
    for value in (math.nan, math.inf):
        with pytest.raises(LibertyError):
            number(value)


def test_written_table_reads_back():
    lines = table("cell_rise", "delay_2x2", [0.01, 0.5], [0.0005, 0.05], [[0.021, 0.31], [0.065, 0.402]], 2)
    text = "library (small) {\n" + "\n".join(lines) + "\n}\n"
    assert parse(text).table("cell_rise") == ([0.01, 0.5], [0.0005, 0.05], [[0.021, 0.31], [0.065, 0.402]])

    lines = table("rise_constraint", "vector_2", [0.01, 0.5], None, [0.1, 0.2], 2)
    text = "library (small) {\n" + "\n".join(lines) + "\n}\n"
    assert parse(text).table("rise_constraint") == ([0.01, 0.5], None, [[0.1, 0.2]])


def test_kit_library():
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    library = parse(path.read_text())
    cell = library.one("cell", "sky130_fd_sc_hd__mux2_1")
    assert float(cell.one("pin", "A0").simple["capacitance"]) == 0.001558
    arc = [arc for arc in cell.one("pin", "X").find("timing") if arc.simple["related_pin"] == "A0"][0]
    index_1, index_2, rows = arc.table("cell_rise")
    assert len(rows) == len(index_1) and all(len(line) == len(index_2) for line in rows)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_table_value_not_finite(word):
    with pytest.raises(LibertyError, match="finite"):
        timing(SMALL.replace("0.065", word)).table("cell_rise")
