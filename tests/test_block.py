import itertools
import re

import pytest

from fulcrum import block, liberty, netlist

CASES = block.ROOT / "tests" / "cases" / "block"
REPORT = (CASES / "sta_hd_fa_tt.txt").read_text()


def source():
    built, _ = netlist.build("hd_fa")
    return built.text("mult8")


def test_report_is_read():
    path = block.parse(REPORT)
    assert (path["start"], path["end"], path["arrival"], path["slack"]) == ("b[0]", "p[15]", 6.4967, 3.5033)
    assert path["unannotated"] == [f"tie{number}/HI" for number in range(5)]
    assert block.judge(path, source()) == 6.4967


def test_arrival_against_slack_just_past_the_tolerance():
    path = block.parse(REPORT.replace("worst slack max 3.5033", "worst slack max 3.5036"))
    with pytest.raises(block.BlockError, match="does not match the worst slack"):
        block.judge(path, source())
    path = block.parse(REPORT.replace("worst slack max 3.5033", "worst slack max 3.5035"))
    assert block.judge(path, source()) == 6.4967


def test_a_driver_without_parasitics_fails():
    path = block.parse(REPORT.replace(" tie4/HI", " tie4/HI\n cmp3/SUM"))
    with pytest.raises(block.BlockError, match="cmp3/SUM"):
        block.judge(path, source())


@pytest.mark.parametrize("cut", ["data arrival time", "worst slack max", "Startpoint:", "unannotated drivers"])
def test_garbled_reports_fail(cut):
    with pytest.raises(block.BlockError):
        block.parse(REPORT.replace(cut, "garbled"))


def test_two_arrival_times_that_differ():
    changed = REPORT.replace("            -6.4967   data arrival time", "            -6.4968   data arrival time")
    with pytest.raises(block.BlockError, match="two arrival times"):
        block.parse(changed)


def test_missing_spef(tmp_path):
    folder = block.results("hd_fa", tmp_path)
    folder.mkdir(parents=True)
    (folder / "6_final.v").write_text("module mult8; endmodule\n")
    with pytest.raises(block.BlockError, match="6_final.spef"):
        block.timing("hd_fa", "tt_025C_1v80", tmp_path)


@pytest.mark.parametrize("figures", list(itertools.permutations([6.5, 4.4, 3.3])))
@pytest.mark.parametrize("order", list(itertools.permutations(block.HD)))
def test_fastest_block_in_every_order(figures, order):
    given = dict(zip(order, figures))
    assert block.fastest(given) == order[figures.index(3.3)]


def test_fastest_block_by_a_hair_and_on_a_tie():
    assert block.fastest({"hd_fa": 3.3001, "hd_mux": 3.3, "hd_fah": 3.3002}) == "hd_mux"
    assert block.fastest({"hd_mux": 3.3, "hd_fah": 3.3}) == block.fastest({"hd_fah": 3.3, "hd_mux": 3.3}) == "hd_fah"


@pytest.fixture(scope="module")
def kit_tt():
    return liberty.parse(block.kit_lib("tt_025C_1v80").read_text())


def test_table_sum_of_the_path(kit_tt):
    path = block.parse(REPORT)
    total = block.table_check(path, kit_tt)
    assert total == pytest.approx(6.4967, rel=0.01)


@pytest.mark.parametrize("off, caught", [(2.0, True), (0.031, True), (-0.031, True), (0.029, False),
                                         (-0.029, False)])
def test_table_check_limit(kit_tt, off, caught):
    path = block.parse(REPORT)
    total, _ = block.recompute(path, kit_tt)
    path["arrival"] = total * 2 if off == 2.0 else total / (1 - off)
    if caught:
        with pytest.raises(block.BlockError, match="tables alone give"):
            block.table_check(path, kit_tt)
    else:
        assert block.table_check(path, kit_tt) == total


def test_table_check_finds_a_swapped_edge(kit_tt):
    path = block.parse(REPORT)
    total = block.table_check(path, kit_tt)
    for stage in path["stages"]:
        stage["edge"] = {"rise": "fall", "fall": "rise"}[stage["edge"]]
    swapped, _ = block.recompute(path, kit_tt)
    assert abs(swapped - total) > 0.03 * total


def test_flow_keeps_every_cell():
    written = "  sky130_fd_sc_hd__fa_1 add1 (.A(a), .B(b));\n  sky130_fd_sc_hd__xor2_1 add2 (.A(a), .B(b));\n"
    final = written + " sky130_fd_sc_hd__buf_1 rebuffer1 (.A(x),\n    .X(y));\n"
    assert block.kept(written, final, "hd_fa") == {"sky130_fd_sc_hd__buf_1": 1}
    with pytest.raises(block.BlockError, match="removed or changed 1 cells, first add2"):
        block.kept(written, final.replace("xor2_1 add2", "xor2_2 add2"), "hd_fa")
    with pytest.raises(block.BlockError, match="first add1"):
        block.kept(written, final.replace("  sky130_fd_sc_hd__fa_1 add1 (.A(a), .B(b));\n", ""), "hd_fa")


def test_kit_liberty_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(block.BlockError, match="PDK_ROOT is not set"):
        block.kit_lib("tt_025C_1v80")


def test_clock_period_from_the_constraints(tmp_path):
    assert block.period() == 10.0
    sdc = tmp_path / "two.sdc"
    sdc.write_text("create_clock -name a -period 10\ncreate_clock -name b -period 5\n")
    with pytest.raises(block.BlockError, match="2 clock periods"):
        block.period(sdc)
    sdc.write_text("set_load 0.005 [all_outputs]\n")
    with pytest.raises(block.BlockError, match="0 clock periods"):
        block.period(sdc)


DEF = "VERSION 5.8 ;\nDESIGN mult8 ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 70130 68000 ) ;\n"


def test_die_from_the_def():
    assert block.die(DEF) == (70.13, 68.0)
    assert block.die(DEF.replace("MICRONS 1000", "MICRONS 2000")) == (35.065, 34.0)


@pytest.mark.parametrize("change", [("DIEAREA", "AREA"), ("MICRONS 1000", "MICRONS 0"), ("UNITS", "UNIT"),
                                    ("( 0 0 ) ( 70130", "( 5 0 ) ( 70130")])
def test_garbled_die_fails(change):
    with pytest.raises(block.BlockError, match="DIEAREA"):
        block.die(DEF.replace(*change))
    with pytest.raises(block.BlockError, match="DIEAREA"):
        block.die(DEF + DEF.splitlines()[3] + "\n")


FAH = (CASES / "sta_hd_fah_tt.txt").read_text()
NOWIRE = (CASES / "sta_fmx12t_nowire_tt.txt").read_text()


def test_enable_path_is_read():
    path = block.enable(FAH)
    assert (path["start"], path["end"], path["arrival"]) == ("oe_n", "p[0]", 0.3794)
    assert block.stage_count(path) == 2
    assert [stage["cell"] for stage in path["stages"] if stage["cap"] is not None and "/" in stage["pin"]] == [
        "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__ebufn_1"]
    # the worst path before the marker is read as before
    assert block.parse(FAH)["arrival"] == 3.4785


def test_enable_path_summed_from_the_tables(kit_tt):
    path = block.enable(FAH)
    assert block.table_check(path, kit_tt) == pytest.approx(0.3794, rel=0.01)


@pytest.mark.parametrize("text, message", [
    (FAH.replace(block.ENABLE, "garbled"), "0 enable markers"),
    (FAH + block.ENABLE + "\n", "2 enable markers"),
    (FAH.replace("Startpoint: oe_n", "Startpoint: a[3]"), "runs from a[3] to p[0]"),
    (FAH.replace("Endpoint: p[0]", "Endpoint: out0/TE_B"), "runs from oe_n to out0/TE_B"),
    (FAH.replace("0.3794   data arrival time", "garbled"), "no whole path"),
])
def test_garbled_enable_reports_fail(text, message):
    with pytest.raises(block.BlockError, match=re.escape(message)):
        block.enable(text)


def test_report_without_wires_is_read():
    path = block.parse(NOWIRE, wires=False)
    assert (path["start"], path["end"], path["arrival"], path["slack"]) == ("b[1]", "p[15]", 2.8955, 7.1045)
    assert "unannotated" not in path
    assert block.enable(NOWIRE)["arrival"] == 0.3141
    # a report of a routed block must carry its annotation count
    with pytest.raises(block.BlockError, match="annotation count"):
        block.parse(NOWIRE)
    with pytest.raises(block.BlockError, match="worst slack"):
        block.parse(NOWIRE.replace("worst slack max", "garbled"), wires=False)


def test_forecast_needs_its_netlist_and_liberty(tmp_path):
    with pytest.raises(block.BlockError, match="without wires: no .*mult8_fmx12t.v"):
        block.forecast("fmx12t", "tt_025C_1v80", tmp_path)


def test_report_without_wires_against_its_slack():
    assert block.against_slack(block.parse(NOWIRE, wires=False)) == 2.8955
    path = block.parse(NOWIRE.replace("worst slack max 7.1045", "worst slack max 7.1048"), wires=False)
    with pytest.raises(block.BlockError, match="does not match the worst slack"):
        block.against_slack(path)
