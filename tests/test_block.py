import itertools
import re

import pytest

from fulcrum import liberty
from fulcrum.block import flow, netlist, sta

CASES = sta.ROOT / "tests" / "cases" / "block"
REPORT = (CASES / "sta_hd_fa_tt.txt").read_text()


def source():
    built, _ = netlist.build("hd_fa")
    return built.text("mult8")


def test_report_is_read():
    path = sta.parse(REPORT)
    assert (path["start"], path["end"], path["arrival"], path["slack"]) == ("b[0]", "p[15]", 6.4967, 3.5033)
    assert path["unannotated"] == [f"tie{number}/HI" for number in range(5)]
    assert sta.judge(path, source()) == 6.4967


def test_arrival_against_slack_just_past_the_tolerance():
    path = sta.parse(REPORT.replace("worst slack max 3.5033", "worst slack max 3.5036"))
    with pytest.raises(sta.BlockError, match="does not match the worst slack"):
        sta.judge(path, source())
    path = sta.parse(REPORT.replace("worst slack max 3.5033", "worst slack max 3.5035"))
    assert sta.judge(path, source()) == 6.4967


def test_a_driver_without_parasitics_fails():
    path = sta.parse(REPORT.replace(" tie4/HI", " tie4/HI\n cmp3/SUM"))
    with pytest.raises(sta.BlockError, match="cmp3/SUM"):
        sta.judge(path, source())


@pytest.mark.parametrize("cut", ["data arrival time", "worst slack max", "Startpoint:", "unannotated drivers"])
def test_garbled_reports_fail(cut):
    with pytest.raises(sta.BlockError):
        sta.parse(REPORT.replace(cut, "garbled"))


def test_two_arrival_times_that_differ():
    changed = REPORT.replace("            -6.4967   data arrival time", "            -6.4968   data arrival time")
    with pytest.raises(sta.BlockError, match="two arrival times"):
        sta.parse(changed)


def test_missing_spef(tmp_path):
    folder = flow.results("hd_fa", tmp_path)
    folder.mkdir(parents=True)
    (folder / "6_final.v").write_text("module mult8; endmodule\n")
    with pytest.raises(sta.BlockError, match="6_final.spef"):
        sta.timing("hd_fa", "tt_025C_1v80", folder, tmp_path)


@pytest.mark.parametrize("figures", list(itertools.permutations([6.5, 4.4, 3.3])))
@pytest.mark.parametrize("order", list(itertools.permutations(sta.HD)))
def test_fastest_block_in_every_order(figures, order):
    given = dict(zip(order, figures))
    assert sta.fastest(given) == order[figures.index(3.3)]


def test_fastest_block_by_a_hair_and_on_a_tie():
    assert sta.fastest({"hd_fa": 3.3001, "hd_mux": 3.3, "hd_fah": 3.3002}) == "hd_mux"
    assert sta.fastest({"hd_mux": 3.3, "hd_fah": 3.3}) == sta.fastest({"hd_fah": 3.3, "hd_mux": 3.3}) == "hd_fah"


@pytest.fixture(scope="module")
def kit_tt():
    return liberty.parse(sta.kit_lib("tt_025C_1v80").read_text())


def test_table_sum_of_the_path(kit_tt):
    path = sta.parse(REPORT)
    total = sta.table_check(path, kit_tt)
    assert total == pytest.approx(6.4967, rel=0.01)


@pytest.mark.parametrize("off, caught", [(2.0, True), (0.031, True), (-0.031, True), (0.029, False),
                                         (-0.029, False)])
def test_table_check_limit(kit_tt, off, caught):
    path = sta.parse(REPORT)
    total, _ = sta.recompute(path, kit_tt)
    path["arrival"] = total * 2 if off == 2.0 else total / (1 - off)
    if caught:
        with pytest.raises(sta.BlockError, match="tables alone give"):
            sta.table_check(path, kit_tt)
    else:
        assert sta.table_check(path, kit_tt) == total


def test_table_check_finds_a_swapped_edge(kit_tt):
    path = sta.parse(REPORT)
    total = sta.table_check(path, kit_tt)
    for stage in path["stages"]:
        stage["edge"] = {"rise": "fall", "fall": "rise"}[stage["edge"]]
    swapped, _ = sta.recompute(path, kit_tt)
    assert abs(swapped - total) > 0.03 * total


def test_flow_keeps_every_cell():
    written = "  sky130_fd_sc_hd__fa_1 add1 (.A(a), .B(b));\n  sky130_fd_sc_hd__xor2_1 add2 (.A(a), .B(b));\n"
    final = written + " sky130_fd_sc_hd__buf_1 rebuffer1 (.A(x),\n    .X(y));\n"
    assert flow.kept(written, final, "hd_fa") == {"sky130_fd_sc_hd__buf_1": 1}
    with pytest.raises(sta.BlockError, match="removed or changed 1 cells, first add2"):
        flow.kept(written, final.replace("xor2_1 add2", "xor2_2 add2"), "hd_fa")
    with pytest.raises(sta.BlockError, match="first add1"):
        flow.kept(written, final.replace("  sky130_fd_sc_hd__fa_1 add1 (.A(a), .B(b));\n", ""), "hd_fa")


def test_kit_liberty_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sta.BlockError, match="PDK_ROOT is not set"):
        sta.kit_lib("tt_025C_1v80")


def test_clock_period_from_the_constraints(tmp_path):
    assert sta.period() == 10.0
    sdc = tmp_path / "two.sdc"
    sdc.write_text("create_clock -name a -period 10\ncreate_clock -name b -period 5\n")
    with pytest.raises(sta.BlockError, match="2 clock periods"):
        sta.period(sdc)
    sdc.write_text("set_load 0.005 [all_outputs]\n")
    with pytest.raises(sta.BlockError, match="0 clock periods"):
        sta.period(sdc)


DEF = "VERSION 5.8 ;\nDESIGN mult8 ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 70130 68000 ) ;\n"


def test_die_from_the_def():
    assert sta.die(DEF) == (70.13, 68.0)
    assert sta.die(DEF.replace("MICRONS 1000", "MICRONS 2000")) == (35.065, 34.0)


@pytest.mark.parametrize("change", [("DIEAREA", "AREA"), ("MICRONS 1000", "MICRONS 0"), ("UNITS", "UNIT"),
                                    ("( 0 0 ) ( 70130", "( 5 0 ) ( 70130")])
def test_garbled_die_fails(change):
    with pytest.raises(sta.BlockError, match="DIEAREA"):
        sta.die(DEF.replace(*change))
    with pytest.raises(sta.BlockError, match="DIEAREA"):
        sta.die(DEF + DEF.splitlines()[3] + "\n")


FAH = (CASES / "sta_hd_fah_tt.txt").read_text()
NOWIRE = (CASES / "sta_fmx12t_nowire_tt.txt").read_text()


def test_enable_path_is_read():
    path = sta.enable(FAH)
    assert (path["start"], path["end"], path["arrival"]) == ("oe_n", "p[0]", 0.3794)
    assert sta.stage_count(path) == 2
    assert [stage["cell"] for stage in path["stages"] if stage["cap"] is not None and "/" in stage["pin"]] == [
        "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__ebufn_1"]
    # the worst path before the marker is read as before
    assert sta.parse(FAH)["arrival"] == 3.4785


def test_enable_path_summed_from_the_tables(kit_tt):
    path = sta.enable(FAH)
    assert sta.table_check(path, kit_tt) == pytest.approx(0.3794, rel=0.01)


@pytest.mark.parametrize("text, message", [
    (FAH.replace(sta.ENABLE, "garbled"), "0 enable markers"),
    (FAH + sta.ENABLE + "\n", "2 enable markers"),
    (FAH.replace("Startpoint: oe_n", "Startpoint: a[3]"), "runs from a[3] to p[0]"),
    (FAH.replace("Endpoint: p[0]", "Endpoint: out0/TE_B"), "runs from oe_n to out0/TE_B"),
    (FAH.replace("0.3794   data arrival time", "garbled"), "no whole path"),
])
def test_garbled_enable_reports_fail(text, message):
    with pytest.raises(sta.BlockError, match=re.escape(message)):
        sta.enable(text)


def test_report_without_wires_is_read():
    path = sta.parse(NOWIRE, wires=False)
    assert (path["start"], path["end"], path["arrival"], path["slack"]) == ("b[1]", "p[15]", 2.8955, 7.1045)
    assert "unannotated" not in path
    assert sta.enable(NOWIRE)["arrival"] == 0.3141
    # a report of a routed block must carry its annotation count
    with pytest.raises(sta.BlockError, match="annotation count"):
        sta.parse(NOWIRE)
    with pytest.raises(sta.BlockError, match="worst slack"):
        sta.parse(NOWIRE.replace("worst slack max", "garbled"), wires=False)


def test_forecast_needs_its_netlist_and_liberty(tmp_path):
    with pytest.raises(sta.BlockError, match="without wires: no .*mult8_fmx12t.v"):
        sta.forecast("fmx12t", "tt_025C_1v80", tmp_path)


def test_report_without_wires_against_its_slack():
    assert sta.against_slack(sta.parse(NOWIRE, wires=False)) == 2.8955
    path = sta.parse(NOWIRE.replace("worst slack max 7.1045", "worst slack max 7.1048"), wires=False)
    with pytest.raises(sta.BlockError, match="does not match the worst slack"):
        sta.against_slack(path)


# the flow's final netlist: one instance over several lines, an open pin left out
FINAL = """module mult8 (a,
    p);
 input [1:0] a;
 output [1:0] p;

 wire n1;
 fmx12t__inv_1 u1 (.A(a[0]),
    .Y(n1));
 fmx12t__xnx2_1 u2 (.A(n1),
    .B(a[1]),
    .X_N(p[0]));
endmodule
"""
WRITTEN = ("  fmx12t__inv_1 u1 (.A(a[0]), .Y(n1));\n"
           "  fmx12t__xnx2_1 u2 (.A(n1), .B(a[1]), .X(), .X_N(p[0]));\n")


def test_final_netlist_over_several_lines_is_read():
    assert netlist.instances(FINAL) == [("fmx12t__inv_1", "u1", {"A": "a[0]", "Y": "n1"}),
                                        ("fmx12t__xnx2_1", "u2", {"A": "n1", "B": "a[1]", "X_N": "p[0]"})]
    assert netlist.instances(WRITTEN)[1] == ("fmx12t__xnx2_1", "u2", {"A": "n1", "B": "a[1]", "X": "", "X_N": "p[0]"})
    assert flow.kept(WRITTEN, FINAL, "fmx12t") == {}


def test_a_moved_pin_is_a_changed_cell():
    with pytest.raises(sta.BlockError, match="first u2"):
        flow.kept(WRITTEN, FINAL.replace(".B(a[1])", ".B(a[0])"), "fmx12t")
    with pytest.raises(sta.BlockError, match="no instance in the final netlist"):
        flow.kept(WRITTEN, "module mult8; endmodule\n", "fmx12t")


SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "mult8"
*NAME_MAP
*1 a[0]
*2 n1
*3 u1
*4 u2
*5 p[0]

*PORTS
a[0] I

*D_NET *1 0.001
*CONN
*P *1 I
*I *3:A I *D fmx12t__inv_1
*CAP
1 *1 0.0005
2 *3:A 0.0005
*RES
1 *1 *3:A 10.0
*END

*D_NET *2 0.002
*CONN
*I *3:Y O *D fmx12t__inv_1
*I *4:A I *D fmx12t__xnx2_1
*CAP
1 *2:1 0.001
2 *4:A 0.001
*RES
1 *3:Y *2:1 5.0
2 *2:1 *4:A 5.0
*END
"""
SOURCE = ("module mult8 (a, p);\n  input [1:0] a;\n  output [1:0] p;\n"
          "  fmx12t__inv_1 u1 (.A(a[0]), .Y(n1));\n  fmx12t__inv_1 u3 (.A(n1), .Y());\n"
          "  fmx12t__xnx2_1 u2 (.A(n1), .B(a[1]), .X(), .X_N());\nendmodule\n")


def test_every_pin_reached():
    nets = flow.spef_nets(SPEF)
    assert set(nets) == {"a[0]", "n1"}
    assert nets["n1"][0] == {"u1:Y", "u2:A"}
    source = SOURCE.replace("  fmx12t__inv_1 u3 (.A(n1), .Y());\n", "").replace(".B(a[1])", ".B(a[0])")
    assert flow.reached(source, SPEF, "fmx12t") == 2


def test_a_pin_that_no_wire_reaches_fails():
    cut = SPEF.replace("2 *2:1 *4:A 5.0\n", "")
    with pytest.raises(sta.BlockError, match="net n1 does not reach u2:A"):
        flow.reached("", cut, "fmx12t")
    # cut at the driver's end, the load is the pin that the driver does not reach
    cut = SPEF.replace("1 *3:Y *2:1 5.0\n", "")
    with pytest.raises(sta.BlockError, match="net n1 does not reach u2:A"):
        flow.reached("", cut, "fmx12t")
    # a net without a driver names the pins outside its largest group, on a tie the group of the first pin
    cut = SPEF.replace("*I *3:Y O", "*I *3:Y I").replace("1 *3:Y *2:1 5.0\n", "")
    with pytest.raises(sta.BlockError, match="net n1 does not reach u2:A"):
        flow.reached("", cut, "fmx12t")


def test_a_net_missing_from_the_spef_fails():
    with pytest.raises(sta.BlockError, match="no wire of net a\\[1\\]"):
        flow.reached(SOURCE, SPEF, "fmx12t")


@pytest.mark.parametrize("garble", [("5.0\n*END", "5.0 ohm extra\n*END"), ("*D_NET *2 0.002", "*D_NET *2"),
                                    ("*D_NET", "*D-NET"), ("*1 a[0]\n", "")])
def test_garbled_spef_fails(garble):
    with pytest.raises(sta.BlockError):
        nets = flow.spef_nets(SPEF.replace(*garble))
        if "a[0]" not in nets:
            raise sta.BlockError("the name map lost a[0]")


def test_path_with_an_unparsed_line_fails():
    garbled = REPORT.replace("v buf8/A (sky130_fd_sc_hd__buf_4)", "v buf8/A [sky130_fd_sc_hd__buf_4]")
    assert garbled != REPORT
    with pytest.raises(sta.BlockError, match="unparsed line"):
        sta.parse(garbled)


ROWS_DEF = """VERSION 5.8 ;
DESIGN mult8 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 20000 ) ;
ROW ROW_0 unit12t 1000 4080 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_1 unit12t 1000 8160 FS DO 60 BY 1 STEP 460 0 ;
ROW ROW_2 unit12t 1000 12240 N DO 60 BY 1 STEP 460 0 ;
COMPONENTS 6 ;
    - TAP_0 fmx12t__tap_1 + SOURCE DIST + FIXED ( {a} 4080 ) N ;
    - TAP_1 fmx12t__tap_1 + SOURCE DIST + FIXED ( {b} 4080 ) N ;
    - TAP_2 fmx12t__tap_1 + SOURCE DIST + FIXED ( {c} 8160 ) FS ;
    - TAP_3 fmx12t__tap_1 + SOURCE DIST + FIXED ( {d} 12240 ) N ;
    - TAP_4 fmx12t__tap_1 + SOURCE DIST + FIXED ( {e} 12240 ) N ;
    - u1 fmx12t__inv_1 + PLACED ( 5000 4080 ) N ;
END COMPONENTS
END DESIGN
"""


def test_core_is_the_box_of_the_rows():
    text = ROWS_DEF.format(a=5000, b=20000, c=12000, d=5000, e=20000)
    assert sta.core(text) == (27.6, 12.24)
    assert sta.die(text) == (40.0, 20.0)


@pytest.mark.parametrize("left", [True, False])
def test_farthest_point_from_a_tap(left):
    # rows from 1.0 to 28.6 um; taps 0.46 um wide, so a tap placed at x has its centre at x + 0.23
    places = dict(a=5000, b=20000, c=12000, d=5000, e=20000)
    if not left:
        # the mirror image: the same gaps from the right end of the rows
        places = {key: 1000 + 27600 + 1000 - value - 460 for key, value in places.items()}
    worst = sta.taps(ROWS_DEF.format(**places), "fmx12t__tap_1", 0.46)
    # the outer rail of the first row has its own taps only: 5.23 and 20.23, so 8.37 from the far end of 28.6 um
    # (or 4.23 at the near end, 7.5 halfway); the rails that two rows share add the middle row's tap at 12.23
    assert worst == pytest.approx(28.6 - 20.23)


def test_a_row_without_a_tap_fails():
    text = ROWS_DEF.format(a=5000, b=20000, c=12000, d=5000, e=20000).replace("FIXED ( 12000 8160 ) FS", "FIXED ( 12000 "
                                                                          "16320 ) FS")
    text = text.replace("ROW ROW_2", "ROW ROW_3 unit12t 1000 16320 FS DO 60 BY 1 STEP 460 0 ;\nROW ROW_2")
    worst = sta.taps(text, "fmx12t__tap_1", 0.46)
    assert worst > 0
    with pytest.raises(sta.BlockError, match="places no fmx12t__tap_2"):
        sta.taps(text, "fmx12t__tap_2", 0.46)
    with pytest.raises(sta.BlockError, match="no rows"):
        sta.taps(text.replace("ROW ROW", "ROWS ROW"), "fmx12t__tap_1", 0.46)


def test_limits_of_the_ratio(tmp_path):
    limits = sta.targets()
    assert limits == {"mult8_path_vs_hd": 1.0, "mult8_path_target": 0.5}
    path = tmp_path / "limits.toml"
    with pytest.raises(sta.BlockError, match="no limits"):
        sta.targets(path)
    path.write_text("[[spec]\n")
    with pytest.raises(sta.BlockError, match="not a TOML table"):
        sta.targets(path)
    path.write_text('[[spec]]\nname = "mult8_path_vs_hd"\nmax = 1.0\n')
    with pytest.raises(sta.BlockError, match="no upper limit of mult8_path_target"):
        sta.targets(path)


def timed(figures):
    return {(variant, corner): {"arrival": value} for (variant, corner), value in figures.items()}


@pytest.mark.parametrize("order", list(itertools.permutations(sta.HD)))
def test_ratio_to_the_fastest_hd_block(order):
    limits = {"mult8_path_vs_hd": 1.0, "mult8_path_target": 0.5}
    figures = {}
    for corner in sta.CORNERS:
        for variant, value in zip(order, (6.0, 4.0, 3.5)):
            figures[(variant, corner)] = value
    figures[("fmx12t", sta.CORNERS[0])] = 3.6
    figures[("fmx12t", sta.CORNERS[1])] = 1.7
    found = sta.ratios(timed(figures), limits)
    tt, ss = found[sta.CORNERS[0]], found[sta.CORNERS[1]]
    assert tt["best"] == ss["best"] == order[2]
    assert tt["ratio"] == pytest.approx(3.6 / 3.5) and tt["misses"] == {"mult8_path_vs_hd": True,
                                                                         "mult8_path_target": True}
    assert ss["ratio"] == pytest.approx(1.7 / 3.5) and ss["misses"] == {"mult8_path_vs_hd": False,
                                                                         "mult8_path_target": False}


def test_ratio_just_past_each_limit():
    limits = {"mult8_path_vs_hd": 1.0, "mult8_path_target": 0.5}
    figures = {("hd_fah", corner): 4.0 for corner in sta.CORNERS}
    figures[("fmx12t", sta.CORNERS[0])] = 4.0004
    figures[("fmx12t", sta.CORNERS[1])] = 2.0004
    found = sta.ratios(timed(figures), limits)
    assert found[sta.CORNERS[0]]["misses"]["mult8_path_vs_hd"] is True
    assert found[sta.CORNERS[1]]["misses"] == {"mult8_path_vs_hd": False, "mult8_path_target": True}
    figures[("fmx12t", sta.CORNERS[0])] = 4.0
    assert sta.ratios(timed(figures), limits)[sta.CORNERS[0]]["misses"]["mult8_path_vs_hd"] is False
    del figures[("fmx12t", sta.CORNERS[1])]
    with pytest.raises(sta.BlockError, match="no fmx12t block"):
        sta.ratios(timed(figures), limits)


OWN = (CASES / "sta_fmx12t_tt.txt").read_text()


def test_table_sum_of_the_fmx12t_path_takes_the_arc_of_each_edge():
    # add34 (xnx2_1) has a positive and a negative arc from B to X_N; B rises and X_N rises, so the positive one
    own = liberty.parse((sta.ROOT / "lib" / "fmx12t__tt_025C_1v80.lib").read_text())
    path = sta.parse(OWN)
    total, stages = sta.recompute(path, own)
    assert abs(total - path["arrival"]) < 0.005 * path["arrival"]
    xnx2 = dict((pin, (sta_delay, summed)) for pin, sta_delay, summed in stages)["add34/X_N"]
    assert xnx2 == (0.0991, pytest.approx(0.0991, abs=0.002))
    enabled = sta.enable(OWN)
    assert abs(sta.recompute(enabled, own)[0] - enabled["arrival"]) < 0.03 * enabled["arrival"]


def test_table_sum_with_a_cell_missing_from_the_liberty_fails(kit_tt):
    with pytest.raises(sta.BlockError, match="no cell in the Liberty"):
        sta.recompute(sta.parse(OWN), kit_tt)


def one_driver(tmp_path, spef):
    """A routed-block folder holding a one-driver netlist and a SPEF written for the test."""
    folder = tmp_path / "results"
    folder.mkdir()
    netlist_text = (CASES / "one_driver.v").read_text()
    (folder / "6_final.v").write_text(netlist_text)
    if spef is not None:
        (folder / "6_final.spef").write_text(spef)
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "mult8_hd_fa.v").write_text(netlist_text)
    (tmp_path / "hd_fa").mkdir()
    return folder


def test_timing_of_a_whole_spef(tmp_path):
    folder = one_driver(tmp_path, (CASES / "one_driver_spef.txt").read_text())
    path = sta.timing("hd_fa", "tt_025C_1v80", folder, tmp_path)
    assert (path["start"], path["end"]) == ("a[0]", "p[0]") and path["unannotated"] == []
    assert path["enable"]["start"] == "oe_n" and 0 < path["arrival"] < 1


def test_timing_with_a_garbled_or_missing_spef_fails(tmp_path):
    garbled = (CASES / "one_driver_spef.txt").read_text().replace("*D_NET *3 0.001", "*D_NET *3 zero")
    folder = one_driver(tmp_path, garbled)
    with pytest.raises(sta.BlockError, match="sta exited 1"):
        sta.timing("hd_fa", "tt_025C_1v80", folder, tmp_path)
    assert "syntax error" in (tmp_path / "hd_fa" / "sta_tt_025C_1v80.txt").read_text()
    (folder / "6_final.spef").unlink()
    with pytest.raises(sta.BlockError, match="6_final.spef"):
        sta.timing("hd_fa", "tt_025C_1v80", folder, tmp_path)


def test_timing_with_a_net_missing_from_the_spef_fails(tmp_path):
    text = (CASES / "one_driver_spef.txt").read_text()
    cut = text[:text.index("*D_NET *3")]
    folder = one_driver(tmp_path, cut)
    with pytest.raises(sta.BlockError, match="drivers without parasitics: out0/Z"):
        sta.timing("hd_fa", "tt_025C_1v80", folder, tmp_path)


def test_spef_ports_with_mapped_names_keep_the_map():
    nets = flow.spef_nets((CASES / "one_driver_spef.txt").read_text())
    assert sorted(nets) == ["a[0]", "oe_n", "p[0]"]
    assert nets["p[0]"][:2] == ({"p[0]", "out0:Z"}, {"out0:Z"})
    source = (CASES / "one_driver.v").read_text()
    assert flow.reached(source, (CASES / "one_driver_spef.txt").read_text(), "hd_fa") == 3


def test_taps_just_past_the_reach_fail():
    text = ROWS_DEF.format(a=5000, b=20000, c=12000, d=5000, e=20000)
    farthest = sta.taps(text, "fmx12t__tap_1", 0.46)
    assert sta.tapped(text, "fmx12t__tap_1", 0.46, farthest) == farthest
    with pytest.raises(sta.BlockError, match="past the 8.360 um that LU.2 and LU.3 allow"):
        sta.tapped(text, "fmx12t__tap_1", 0.46, farthest - 0.01)
