import shutil
import subprocess

import pytest

from fulcrum.block import netlist, products
from fulcrum.rules import ROOT

CASES = ROOT / "tests" / "cases" / "block"


def written(tmp_path, variant, **options):
    built, _ = netlist.build(variant, **options)
    suffix = f"_{options['sums']}" if options.get("sums") else ""
    path = tmp_path / f"mult8_{variant}{suffix}.v"
    path.write_text(built.text("mult8"))
    return path


def patched(path, patch):
    ran = subprocess.run(["patch", "--no-backup-if-mismatch", str(path), str(patch)], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr


def test_hd_fa_netlist_is_right(tmp_path):
    assert products.check(written(tmp_path, "hd_fa"), tmp_path / "run") == 0


def test_a_moved_wire_gives_wrong_products(tmp_path):
    path = written(tmp_path, "hd_fa")
    patched(path, CASES / "hd_fa_moved_wire.patch")
    assert products.check(path, tmp_path / "run") > 0


def test_a_tied_select_pair_gives_x(tmp_path):
    path = written(tmp_path, "fmx12t", sums="muxs2")
    patched(path, CASES / "muxs2_select_tied.patch")
    assert products.check(path, tmp_path / "run") > 0
    first = next(line for line in (tmp_path / "run" / "sim.log").read_text().splitlines() if line.startswith("wrong"))
    assert "x" in first.split(" p ")[1]


def test_missing_netlist(tmp_path):
    with pytest.raises(products.ProductError, match="no such netlist"):
        products.check(tmp_path / "mult8_none.v", tmp_path / "run")


def test_netlist_that_does_not_compile(tmp_path):
    path = written(tmp_path, "hd_fa")
    path.write_text(path.read_text().replace("endmodule", ""))
    with pytest.raises(products.ProductError, match="iverilog failed"):
        products.check(path, tmp_path / "run")


def test_cell_without_a_model(tmp_path):
    path = written(tmp_path, "fmx12t")
    path.write_text(path.read_text().replace("fmx12t__ha_1 ", "fmx12t__ha_9 "))
    with pytest.raises(products.ProductError, match="fmx12t__ha_9 has 0 models"):
        products.check(path, tmp_path / "run")


def test_the_main_exit_status(tmp_path):
    good = written(tmp_path, "hd_fa")
    assert products.main([str(good)]) == 0
    assert products.main([str(good), str(tmp_path / "none.v")]) == 1


@pytest.mark.parametrize("output, message", [
    ("", "0 summary lines"),
    ("products 65536 wrong 0 released " + "z" * 16 + "\n" * 2 + "products 65536 wrong 0 released " + "z" * 16,
     "2 summary lines"),
    ("products 65535 wrong 0 released " + "z" * 16, "65535 operand pairs"),
    ("products 65536 wrong 0 released " + "z" * 15 + "0", "not high impedance"),
    ("products 65536 wrong 0 released " + "z" * 15, "not high impedance"),
    ("products 65536 wrong none released " + "z" * 16, "0 summary lines"),
])
def test_garbled_printout(output, message):
    with pytest.raises(products.ProductError, match=message):
        products.summary(output, 8)


def test_printout_counts_wrong_products():
    assert products.summary("wrong a 1 b 1 p 0\nproducts 65536 wrong 3 released " + "z" * 16, 8) == 3


def test_kit_models_need_pdk_root(tmp_path, monkeypatch):
    path = written(tmp_path, "hd_fa")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(products.ProductError, match="PDK_ROOT is not set"):
        products.check(path, tmp_path / "run")


@pytest.mark.parametrize("variant", ["fmx12t", "hd_fa", "hd_mux", "hd_fah"])
@pytest.mark.parametrize("size", [2, 3, 5, 6])
def test_small_sizes_are_right(tmp_path, variant, size):
    built, _ = netlist.build(variant, size=size)
    path = tmp_path / f"mult{size}_{variant}.v"
    path.write_text(built.text(f"mult{size}"))
    assert products.check(path, tmp_path / "run") == 0


def flow_style(text):
    """The generator's netlist written as the flow writes its final netlist: one pin to a line, open pins left out."""
    lines = []
    for cell, name, pins in netlist.instances(text):
        connected = [f".{pin}({net})" for pin, net in pins.items() if net]
        lines.append(f" {cell} {name} (" + ",\n    ".join(connected) + ");")
    head = text[:text.index("\n  " + netlist.instances(text)[0][0])]
    return head + "\n" + "\n".join(lines) + "\nendmodule\n"


def test_routed_style_netlist_is_right_and_a_moved_wire_is_not(tmp_path):
    path = written(tmp_path, "fmx12t")
    path.write_text(flow_style(path.read_text()))
    assert "\n    .Y(" in path.read_text()
    assert products.check(path, tmp_path / "run") == 0
    moved = path.read_text().replace(" fmx12t__and2_1 pp1 (.A(a_buf1),", " fmx12t__and2_1 pp1 (.A(a_buf2),")
    assert moved != path.read_text()
    path.write_text(moved)
    assert products.check(path, tmp_path / "run") > 0
