"""Model bench helpers"""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def corners():
    text = (ROOT / "signoff" / "kudsa13.limits.toml").read_text()
    return re.findall(r'^\[\[corner\]\]\s*\nname = "(\w+)"', text, re.M)


def test_sigma_table_has_every_corner():
    names = corners()
    assert len(names) == 5
    for name in names:
        fast, lp, cell = bench.sigma_row(name)
        assert 0 < fast < 10 and 0 < lp < 10 and 0 < cell < 50


def test_sigma_table_refuses_unknown_corner():
    with pytest.raises(bench.BenchError):
        bench.sigma_row("slow_hot")


def test_array_slice_keeps_one_column():
    lines = bench.array_slice(["bl0", "blb0"])
    cells = [line for line in lines if line.startswith("xr")]
    assert len(cells) == 16
    assert all(line.split()[1:3] == ["bl0", "blb0"] for line in cells)
    assert any(line.startswith("cbl0 ") for line in lines)
    assert lines[-1] == ".ends array_slice"


def test_array_slice_keeps_one_row():
    lines = bench.array_slice(["wl12"])
    cells = [line for line in lines if line.startswith("xr")]
    assert len(cells) == 16
    assert all(line.split()[0].startswith("xr12c") for line in cells)
    assert any(line.startswith("cwl12 ") for line in lines)


def test_gate_loads_copy_the_sae_gates(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt sense_column bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre_b sel0 sel1 sel2 sel3 din wden sae speed bias"
        " q vdd vss\n"
        "X1 sae_b sae vss vss sg13_lv_nmos ad=0.1p w=0.3u l=0.13u pre_layout=0\n"
        "X2 sae_b sae vdd vdd sg13_lv_pmos w=0.45u l=0.13u\n"
        "X3 out q vss vss sg13_lv_nmos w=1u l=0.13u\n"
        "Cw1 sae bias 1e-15\n"
        "Cw2 sae vss 2e-15\n"
        ".ends\n")
    lines = bench.gate_loads(netlist)
    assert lines[0].startswith(".subckt column_load sae pre_b")
    assert "xg0 vss sae vss vss sg13_lv_nmos w=0.3u l=0.13u" in lines
    assert "xg1 vdd sae vdd vdd sg13_lv_pmos w=0.45u l=0.13u" in lines
    assert "cw_sae sae vss 3e-15" in lines
    assert not any(" q " in line for line in lines[1:])


def test_gate_loads_need_an_sae_gate(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sense_column sae vdd vss\nX1 a b vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.gate_loads(netlist)
