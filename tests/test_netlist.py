import pytest

from fulcrum.block import netlist
from fulcrum.block import tree as trees

HD_FA = {"and2_1", "buf_4", "conb_1", "fa_1", "ha_1", "xor2_1", "ebufn_1"}
HD_MUX = {"and2_1", "buf_4", "conb_1", "fa_1", "ha_1", "xor2_1", "xnor2_1", "mux2_1", "mux2i_1", "inv_1", "ebufn_1"}
HD_FAH = {"and2_1", "buf_4", "conb_1", "fah_1", "fahcon_1", "fahcin_1", "ha_1", "xnor2_1", "ebufn_1"}


def cells(variant, **options):
    built, _ = netlist.build(variant, **options)
    return {cell.split("__", 1)[1] for cell in built.cells()}, built


def test_hd_maps_use_only_their_kit_cells():
    assert cells("hd_fa")[0] == HD_FA
    assert cells("hd_mux")[0] == HD_MUX
    assert cells("hd_fah")[0] == HD_FAH


def test_counts_of_the_8x8_maps():
    fmx12t = cells("fmx12t")[1].cells()
    assert fmx12t.count("fmx12t__cmp42_1") == 17
    assert fmx12t.count("fmx12t__and2_1") == 64
    assert fmx12t.count("fmx12t__buf_4") == 16 + 1
    assert fmx12t.count("fmx12t__ebufn_1") == 16
    assert fmx12t.count("fmx12t__muxi2t_1") == 11
    hd_fa = cells("hd_fa")[1].cells()
    assert hd_fa.count("sky130_fd_sc_hd__fa_1") == 2 * 17 + 7 + 11
    hd_fah = cells("hd_fah")[1].cells()
    assert hd_fah.count("sky130_fd_sc_hd__fah_1") == 2 * 17 + 7
    assert (hd_fah.count("sky130_fd_sc_hd__fahcon_1"), hd_fah.count("sky130_fd_sc_hd__fahcin_1")) == (6, 5)


@pytest.mark.parametrize("variant", netlist.VARIANTS)
def test_every_map_buffers_the_enable(variant):
    built, _ = netlist.build(variant)
    text = built.text("mult8")
    drivers = [(cell, pins) for cell, _, pins in netlist.instances(text) if "ebufn" in cell]
    assert len(drivers) == 16 and {pins["TE_B"] for _, pins in drivers} == {"oe_n_buf"}
    loads = [(cell, pins) for cell, _, pins in netlist.instances(text) if "oe_n" in pins.values()]
    assert [cell.split("__")[1] for cell, _ in loads] == ["buf_4"] and loads[0][1]["X"] == "oe_n_buf"


def fah_text():
    built, _ = netlist.build("hd_fah")
    return built.text("mult8")


def test_every_fast_adder_takes_its_carry_in_the_right_sense():
    text = fah_text()
    assert text.count("fahcon_1 ") == 6 and text.count("fahcin_1 ") == 5
    assert netlist.carry_polarity(text) == []
    # the last carry leaves a fahcon_1 inverted, so the top bit is an XNOR
    assert "sky130_fd_sc_hd__xnor2_1 add12 (.A(s2_c14_cout79), .B(carry_n45)" in text


@pytest.mark.parametrize("size", [3, 5, 6, 7, 12])
def test_fast_adders_take_their_carries_in_the_right_sense_at_other_sizes(size):
    built, _ = netlist.build("hd_fah", size=size)
    text = built.text(f"mult{size}")
    assert "fahcin_1 " in text and netlist.carry_polarity(text) == []


@pytest.mark.parametrize("name, old, new, reason", [
    ("add2", ".CIN(carry_n25)", ".CIN(carry_n23)", "add2: fahcin_1 needs an inverted carry on CIN and takes add0.COUT"),
    ("add3", ".CI(carry_n27)", ".CI(carry_n25)", "add3: fahcon_1 needs a true carry on CI and takes add1.COUT_N"),
    ("add3", ".CI(carry_n27)", ".CI(sum_n26)", "add3: CI (sum_n26) is not driven by a carry output"),
    ("add3", ".CI(carry_n27), ", "", "add3: fahcon_1 has no CI pin"),
])
def test_carries_in_the_wrong_sense_are_found(name, old, new, reason):
    text = fah_text()
    line = next(line for line in text.splitlines() if f" {name} (" in line)
    assert old in line
    assert reason in " ".join(netlist.carry_polarity(text.replace(line, line.replace(old, new))))


def test_a_true_adder_in_the_wrong_place_is_found():
    text = fah_text()
    changed = text.replace("fahcin_1 add2 (", "fahcon_1 add2 (").replace(".CIN(carry_n25)", ".CI(carry_n25)")
    wrong = netlist.carry_polarity(changed)
    assert "add2: fahcon_1 needs a true carry on CI and takes add1.COUT_N" in wrong


@pytest.mark.xfail(strict=True, reason="the timed choice puts muxtg2 at every sum bit, so muxs2 is not in the "
                                       "fmx12t netlist (signoff/pending, fulcrum:block:muxs2_in_block)")
def test_fmx12t_uses_every_row_cell():
    used, _ = cells("fmx12t")
    assert set(netlist.ROW_CELLS) <= used


def test_the_muxs2_netlist_holds_every_other_row_cell():
    used, _ = cells("fmx12t", sums="muxs2")
    assert set(netlist.ROW_CELLS) - {"muxtg2_1"} <= used


def test_every_muxs2_takes_its_select_pair_from_one_xnx2():
    built, _ = netlist.build("fmx12t", sums="muxs2")
    text = built.text("mult8")
    assert text.count("fmx12t__muxs2_1 ") == 11
    assert netlist.select_pairs(text) == []


@pytest.mark.parametrize("change, reason", [
    (".S_N(pn_n10)", "add1.X and S_N takes add1.X"),
    (".S_N(pn_n15)", "S comes from add1 and S_N from add4"),
    (".S_N(carry_n6)", "not driven by an xnx2"),
])
def test_miswired_select_pairs_are_found(change, reason):
    built, _ = netlist.build("fmx12t", sums="muxs2")
    text = built.text("mult8")
    line = next(line for line in text.splitlines() if "muxs2_1 add3 " in line)
    changed = text.replace(line, line.replace(".S_N(pn_n10)", change.replace(".S_N(pn_n10)", ".S_N(p_n9)")))
    assert reason in " ".join(netlist.select_pairs(changed))


def test_swapped_rails_are_found():
    built, _ = netlist.build("fmx12t", sums="muxs2")
    text = built.text("mult8")
    line = next(line for line in text.splitlines() if "muxs2_1 add3 " in line)
    swapped = line.replace(".S(p_n9), .S_N(pn_n10)", ".S(pn_n10), .S_N(p_n9)")
    assert "S takes add1.X_N and S_N takes add1.X" in " ".join(netlist.select_pairs(text.replace(line, swapped)))


DELAYS = {("fmx12t__xnx2_1", pin, out): 0.2 for pin in ("A", "B") for out in ("X", "X_N")}
DELAYS.update({("fmx12t__muxi2t_1", pin, "Y"): 0.1 for pin in ("A0", "A1", "S")})


def timed(tg_select, tg_data, s2_data, s2_select):
    delays = dict(DELAYS)
    delays.update({("fmx12t__muxtg2_1", "S", "X"): tg_select})
    delays.update({("fmx12t__muxtg2_1", pin, "X"): tg_data for pin in ("A0", "A1")})
    delays.update({("fmx12t__muxs2_1", pin, out): s2_data for pin in ("A0", "A1") for out in ("X", "X_N")})
    delays.update({("fmx12t__muxs2_1", pin, out): s2_select for pin in ("S", "S_N") for out in ("X", "X_N")})
    return netlist.choose_sums(trees.build(8), delays)


def test_sum_choice_takes_the_faster_cell_either_way():
    assert set(timed(0.2, 0.2, 0.3, 0.3)) == {"muxtg2"}
    assert set(timed(0.5, 0.5, 0.05, 0.05)) == {"muxs2"}


def test_sum_choice_weighs_each_bit():
    # the P rail sets the low bits and the carry the high ones
    choice = timed(0.25, 0.1, 0.05, 0.2)
    assert choice[0] == "muxtg2" and choice[-1] == "muxs2"
    choice = timed(0.05, 0.5, 0.3, 0.1)
    assert choice[0] == "muxs2" and choice[-1] == "muxtg2"


def test_sum_choice_needs_every_arc():
    delays = {key: value for key, value in DELAYS.items() if key[0] != "fmx12t__muxi2t_1"}
    with pytest.raises(netlist.NetlistError, match="muxi2t"):
        netlist.choose_sums(trees.build(8), delays)


def test_missing_liberty(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no Liberty"):
        netlist.arc_delays(tmp_path / "none.lib")


def test_unknown_map_and_sum_cell():
    with pytest.raises(netlist.NetlistError, match="no cell map"):
        netlist.build("nokit")
    with pytest.raises(netlist.NetlistError, match="no sum cell"):
        netlist.build("fmx12t", sums="mux2")
