"""Specify blocks written from Liberty delay tables."""

import subprocess

import pytest

from fulcrum.specify import SpecifyError, main, write

SLEWS = [0.01, 0.04, 0.15, 0.5, 1.5]
LOADS = [0.0005, 0.002, 0.008, 0.03, 0.1]
MODEL = """// fmx12t__test_1: X = S ? B : A
`timescale 1ns / 1ps
`celldefine
module fmx12t__test_1 (A, B, S, X);
  input A, B, S;
  output X;

  assign X = S ? B : A;
endmodule
`endcelldefine
"""


def grid(base, slews, loads):
    """Delays that differ in every entry, rising 0.1 ns for each slew step and 0.01 ns for each load step."""
    return [[base + 0.1 * row + 0.01 * column + 0.0004 for column in range(len(loads))] for row in range(len(slews))]


def table(kind, rows, slews, loads):
    body = ", ".join('"' + ", ".join(f"{value:.7g}" for value in row) + '"' for row in rows)
    return (f'{kind} ("delay") {{ index_1 ("{", ".join(map(str, slews))}"); '
            f'index_2 ("{", ".join(map(str, loads))}"); values ({body}); }}')


def timing(related, rise, fall, sense="positive_unate", when=None, slews=SLEWS, loads=LOADS):
    condition = f'when : "{when}";' if when else ""
    tables = [table(kind, rows, slews, loads) for kind, rows in (("cell_rise", rise), ("cell_fall", fall)) if rows]
    return f'timing () {{ related_pin : "{related}"; {condition} timing_sense : {sense}; {" ".join(tables)} }}'


def library(*timings):
    pins = " ".join(f'pin ("{name}") {{ direction : input; }}' for name in "ABS")
    return f"""library ("test") {{
  lu_table_template ("delay") {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }}
  cell ("fmx12t__test_1") {{
    {pins}
    pin ("X") {{
      direction : output;
      {" ".join(timings)}
    }}
  }}
}}
"""


def run(tmp_path, liberty_text, model=MODEL):
    (tmp_path / "cells" / "test").mkdir(parents=True)
    (tmp_path / "cells" / "test" / "fmx12t__test_1.v").write_text(model)
    lib = tmp_path / "test.lib"
    lib.write_text(liberty_text)
    write(lib, tmp_path / "out", tmp_path / "cells")
    return (tmp_path / "out" / "fmx12t__test_1.v").read_text()


# middle entry
@pytest.mark.parametrize("slews, loads, rise, fall, point", [
    (SLEWS, LOADS, "0.320", "1.320", "slew 0.15 ns, load 0.008 pF"),
    (SLEWS, [0.001, 0.01, 0.1], "0.310", "1.310", "slew 0.15 ns, load 0.01 pF"),
    ([0.05, 0.2, 1.0], [0.001, 0.004, 0.01, 0.05, 0.1, 0.2], "0.230", "1.230", "slew 0.2 ns, load 0.05 pF"),
])
def test_middle_entry(tmp_path, slews, loads, rise, fall, point):
    arc = timing("A", grid(0.1, slews, loads), grid(1.1, slews, loads), slews=slews, loads=loads)
    text = run(tmp_path, library(arc))
    assert f"    // delays at {point}\n    (A => X) = ({rise}, {fall});\n" in text


def test_model_is_kept(tmp_path):
    lib = tmp_path / "test.lib"
    text = run(tmp_path, library(timing("A", grid(0.1, SLEWS, LOADS), grid(1.1, SLEWS, LOADS))))
    block = "\n  specify\n    // delays at slew 0.15 ns, load 0.008 pF\n    (A => X) = (0.320, 1.320);\n  endspecify\n"
    head = f"// Written by python3 -m fulcrum.specify from {lib}; do not edit.\n"
    assert text == head + MODEL.replace("endmodule", block + "endmodule")


def test_output_compiles(tmp_path):
    rise, fall = grid(0.1, SLEWS, LOADS), grid(1.1, SLEWS, LOADS)
    arcs = [timing("A", rise, fall), timing("B", rise, fall), timing("S", rise, fall, when="!A&B"),
            timing("S", rise, fall, "negative_unate", "A&!B")]
    run(tmp_path, library(*arcs))
    result = subprocess.run(["iverilog", "-o", str(tmp_path / "x.vvp"), str(tmp_path / "out" / "fmx12t__test_1.v")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# state-dependent paths
@pytest.mark.parametrize("when, condition", [
    ("!A&B", "!A&B"),
    ("!A&B | A&!B", "!A&B | A&!B"),
    ("!(A|B)", "!(A | B)"),
    ("A^B&A", "(A ^ B)&A"),
    ("A&B^A", "A&(B ^ A)"),
])
def test_when_arc(tmp_path, when, condition):
    arc = timing("S", grid(0.1, SLEWS, LOADS), grid(1.1, SLEWS, LOADS), "negative_unate", when)
    assert f"    if ({condition}) (S => X) = (0.320, 1.320);\n" in run(tmp_path, library(arc))


@pytest.mark.parametrize("when, arrow", [(None, "*>"), ("A", "=>")])
def test_non_unate(tmp_path, when, arrow):
    arc = timing("S", grid(0.1, SLEWS, LOADS), grid(1.1, SLEWS, LOADS), "non_unate", when)
    assert f"(S {arrow} X) = (0.320, 1.320);" in run(tmp_path, library(arc))


# rounding at the table edges
@pytest.mark.parametrize("middle, others, expected", [
    (0.1235, [0.1228, 0.1232, 0.1233, 0.1234], "0.123"),
    (0.1225, [0.1226, 0.1228, 0.129, 0.13], "0.123"),
    (0.1224, [0.1226, 0.1228, 0.129, 0.13], "0.123"),
    (0.5, [0.25, 0.75], "0.500"),
])
def test_rounding_stays_in_table(tmp_path, middle, others, expected):
    rows = [[others[(row + column) % len(others)] for column in range(5)] for row in range(5)]
    rows[2][2] = middle
    text = run(tmp_path, library(timing("A", rows, rows)))
    assert f"(A => X) = ({expected}, {expected});" in text
    assert min(min(row) for row in rows) <= float(expected) <= max(max(row) for row in rows)


def test_table_narrower_than_a_picosecond(tmp_path):
    rows = [[0.1232 + 0.00001 * column for column in range(5)] for row in range(5)]
    with pytest.raises(SpecifyError, match="less than 1 ps"):
        run(tmp_path, library(timing("A", rows, rows)))


# faults
def test_missing_liberty(tmp_path, capsys):
    with pytest.raises(SpecifyError, match="No such file"):
        write(tmp_path / "absent.lib", tmp_path / "out", tmp_path)
    assert main([str(tmp_path / "absent.lib")]) == 1
    assert capsys.readouterr().err.startswith("specify: ")


def test_output_outside_build(tmp_path, capsys):
    assert main([str(tmp_path / "absent.lib"), "--out", str(tmp_path)]) == 1
    assert "under" in capsys.readouterr().err


def test_model_without_endmodule(tmp_path):
    arc = timing("A", grid(0.1, SLEWS, LOADS), grid(1.1, SLEWS, LOADS))
    with pytest.raises(SpecifyError, match="0 endmodule"):
        run(tmp_path, library(arc), MODEL.replace("endmodule\n", ""))


def test_cell_without_model(tmp_path):
    arc = timing("A", grid(0.1, SLEWS, LOADS), grid(1.1, SLEWS, LOADS))
    with pytest.raises(SpecifyError, match="0 models"):
        run(tmp_path, library(arc).replace("fmx12t__test_1", "fmx12t__other_1"))


@pytest.mark.parametrize("rise, fall", [(True, False), (False, True)])
def test_timing_without_delay(tmp_path, rise, fall):
    rows = grid(0.1, SLEWS, LOADS)
    with pytest.raises(SpecifyError, match="cell_rise" if fall else "cell_fall"):
        run(tmp_path, library(timing("A", rows if rise else None, rows if fall else None)))


@pytest.mark.parametrize("change", [
    lambda text: text[:-3],
    lambda text: text.replace("0.3204", "0.32x4"),
    lambda text: text.replace("0.3204", "nan"),
    lambda text: text.replace("cell (", "cell ((", 1),
    lambda text: text.replace("timing_sense : positive_unate;", ""),
    lambda text: text.replace('related_pin : "A"', 'related_pin : "Q"'),
    lambda text: text.replace("variable_1 : input_net_transition;", "variable_1 : total_output_net_capacitance;"),
    lambda text: text.replace("timing_sense", 'when : "A&"; timing_sense'),
    lambda text: text.replace("timing_sense", 'when : "A*B"; timing_sense'),
    lambda text: text.replace("timing_sense", "timing_type : setup_rising; timing_sense"),
], ids=["truncated", "word", "nan", "brackets", "no sense", "related output", "swapped axes", "open when",
        "star when", "setup"])
def test_garbled_liberty(tmp_path, change):
    text = library(timing("A", grid(0.1, SLEWS, LOADS), grid(1.1, SLEWS, LOADS)))
    with pytest.raises(SpecifyError):
        run(tmp_path, change(text))


def test_three_state_enable_is_a_path_and_disable_is_not(tmp_path):
    enable = timing("S", grid(0.1, SLEWS, LOADS), grid(1.1, SLEWS, LOADS), sense="negative_unate").replace(
        "timing_sense", "timing_type : three_state_enable; timing_sense")
    disable = timing("S", grid(0.05, SLEWS, LOADS), grid(0.06, SLEWS, LOADS)).replace(
        "timing_sense", "timing_type : three_state_disable; timing_sense")
    text = run(tmp_path, library(enable, disable))
    assert "(S => X) = (0.320, 1.320);" in text
    assert text.count("(S => X)") == 1
