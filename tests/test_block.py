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


def test_faster_block_in_both_orders():
    assert block.faster({"hd_fa": 6.5, "hd_mux": 5.9}) == "hd_mux"
    assert block.faster({"hd_fa": 5.9, "hd_mux": 6.5}) == "hd_fa"
    assert block.faster({"hd_mux": 6.5, "hd_fa": 5.9}) == "hd_fa"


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
