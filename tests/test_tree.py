import subprocess
import sys

import pytest

from fulcrum.block import tree
from fulcrum.rules import ROOT

CASES = ROOT / "tests" / "cases"


def test_8x8_counts():
    figures = tree.figures(tree.build(8))
    assert figures == {"stages": 2, "cmp42": 17, "fa": 7, "ha": 7, "adder_bits": 13, "adder_fa": 11, "adder_ha": 1}


def test_12x12_counts():
    figures = tree.figures(tree.build(12))
    assert figures == {"stages": 3, "cmp42": 49, "fa": 12, "ha": 15, "adder_bits": 20, "adder_fa": 18, "adder_ha": 1}


def test_counts_equal_the_thesis_fixture():
    thesis = tree.read_fixture()
    for size in (8, 12):
        assert tree.figures(tree.build(size)) == thesis[size]


def test_8x8_heights_after_each_stage():
    expected = {}
    for line in (CASES / "tree_8x8_heights.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            stage, heights = line.split(":")
            expected[int(stage)] = [int(height) for height in heights.split()]
    assert dict(enumerate(tree.build(8).columns)) == expected


def test_stage_heights():
    assert tree.stage_heights(8) == [8, 4, 2]
    assert tree.stage_heights(12) == [12, 6, 4, 2]
    assert tree.stage_heights(3) == [3, 2]
    assert tree.stage_heights(2) == [2]


@pytest.mark.parametrize("size", [1, 0, -4, 2.5, 8.0, "8", True, None])
def test_bad_sizes_are_refused(size):
    with pytest.raises(tree.TreeError, match="size"):
        tree.build(size)


def test_smallest_size():
    built = tree.build(2)
    assert built.stages == 0 and not built.counters


def test_stage_just_past_its_height(monkeypatch):
    # one bit too many for W(1) = 3 instead of 4
    monkeypatch.setattr(tree, "stage_heights", lambda size: [8, 3, 2])
    with pytest.raises(tree.TreeError, match=r"more than W\(1\) = 3"):
        tree.build(8)


def test_adder_width_against_equation_3_3(monkeypatch):
    monkeypatch.setattr(tree, "adder_width", lambda size, stages: 12)
    with pytest.raises(tree.TreeError, match="equation 3.3 gives 12"):
        tree.build(8)


def test_every_chain_ends_inside_the_product():
    built = tree.build(8)
    couts = {counter.pins["COUT"] for counter in built.counters if counter.kind == "cmp42"}
    used = {net for counter in built.counters for pin, net in counter.pins.items() if pin in ("CIN", "A", "B")}
    assert couts <= used


def test_missing_fixture(tmp_path):
    with pytest.raises(tree.TreeError, match="no thesis fixture"):
        tree.read_fixture(tmp_path / "none.txt")


def test_garbled_fixture(tmp_path):
    path = tmp_path / "thesis.txt"
    path.write_text("8 cmp42 seventeen\n")
    with pytest.raises(tree.TreeError, match="not 'SIZE KEY VALUE'"):
        tree.read_fixture(path)


def test_fixture_with_a_row_missing(tmp_path):
    path = tmp_path / "thesis.txt"
    path.write_text("8 cmp42 17\n")
    with pytest.raises(tree.TreeError, match="has no stages"):
        tree.read_fixture(path)


def test_a_difference_without_a_reason_fails(tmp_path):
    lines = tree.FIXTURE.read_text().replace("8 cmp42 17", "8 cmp42 18")
    path = tmp_path / "thesis.txt"
    path.write_text(lines)
    assert tree.main(["--fixture", str(path), "8"]) == 1


def test_printout_beside_the_thesis(capsys):
    assert tree.main([]) == 0
    out = capsys.readouterr().out
    assert "Table 2" in out and "Table 4" in out
    assert "0 figures differ" in out


EXCERPT = """Table 2 Configuration of 8x8 multiplier

\tWallace Multiplier
\t(3,2) count\t4:2 comp
Compression Stage\t(2,2) counters\t15\t7
\t(3,2) counters\t38\t7
\t4:2 compressor\t-\t17
\tNo. of stages\t4\t2
Adder Size (bits)\t\t11\t13
(2,2) counters\t\t1\t1
(3,2) counters\t\t9\t11

In final addition.
"""


def run_script(tmp_path, text):
    source = tmp_path / "thesis.txt"
    source.write_text(text)
    out = tmp_path / "fixture.txt"
    ran = subprocess.run([sys.executable, str(ROOT / "scripts" / "thesis_tables"), str(source), "--out", str(out)],
                         capture_output=True, text=True)
    return ran, out


def test_script_needs_both_tables(tmp_path):
    ran, _ = run_script(tmp_path, EXCERPT)
    assert ran.returncode != 0 and "Table 4" in ran.stderr


def test_script_reads_the_4_2_column(tmp_path):
    twelve = EXCERPT.replace("Table 2 Configuration of 8x8", "Table 4 Configuration of 12x12")
    ran, out = run_script(tmp_path, EXCERPT + "\n" + twelve)
    assert ran.returncode == 0, ran.stderr
    assert tree.read_fixture(out)[8] == {"ha": 7, "fa": 7, "cmp42": 17, "stages": 2, "adder_bits": 13,
                                         "adder_ha": 1, "adder_fa": 11}


def test_script_refuses_a_dash_in_the_4_2_column(tmp_path):
    garbled = EXCERPT.replace("4:2 compressor\t-\t17", "4:2 compressor\t17\t-")
    twelve = garbled.replace("Table 2 Configuration of 8x8", "Table 4 Configuration of 12x12")
    ran, _ = run_script(tmp_path, garbled + "\n" + twelve)
    assert ran.returncode != 0 and "no 4:2 figure" in ran.stderr
