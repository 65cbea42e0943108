"""Gate netlist to SPICE with wiring capacitance"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("netlist_to_spice", ROOT / "scripts" / "netlist_to_spice.py")
converter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converter)

KIT = {
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_buf_1": ["X", "A", "VDD", "VSS"],
}
MOS = {"sg13g2_inv_1": 2, "sg13g2_buf_1": 4}

# Every port of the controller, each output behind a buffer and wlen behind two inverters
OUTPUTS = [f"row[{i}]" for i in range(4)] + [f"col[{i}]" for i in range(4)] + [f"din[{i}]" for i in range(4)]
OUTPUTS += ["pre_b", "wden", "sae"]
PORTS = "\n".join(
    ["module kudsa13_ctrl(a, clk, rst_n, ce, we, d, speed, stby, row, col, wlen, pre_b, wden, din, sae);",
     "  input [5:0] a; input clk; input rst_n; input ce; input we; input [3:0] d; input speed; input stby;",
     "  output [3:0] row; output [3:0] col; output wlen; output pre_b; output wden; output [3:0] din;",
     "  output sae;",
     "  wire \\a_q[0] ;",
     "  sg13g2_inv_1 u_first (.A(clk), .Y(\\a_q[0] ));",
     "  sg13g2_inv_1 u_second (.A(\\a_q[0] ), .Y(wlen));"]
    + [f"  sg13g2_buf_1 u_out{index} (.A(ce), .X({name}));" for index, name in enumerate(OUTPUTS)]
    + ["endmodule", ""])

SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 a_q\\[0\\]
*2 clk
*3 wlen
*D_NET *1 0.002
*D_NET *2 0.0035
*D_NET *3 0.001
*D_NET ce 0.004
""" + "".join(f"*D_NET {name} 0.001\n" for name in OUTPUTS)


def convert(tmp_path, spef_text):
    module = converter.parse_netlist(PORTS)[0]
    (tmp_path / "test.spef").write_text(spef_text)
    capacitances = converter.read_spef(tmp_path / "test.spef", module)
    text, _, _ = converter.convert(module, KIT, MOS, ["test"], capacitances)
    return text


def test_each_net_gets_its_capacitance(tmp_path):
    text = convert(tmp_path, SPEF)
    assert "cw_a_q_0 a_q_0 vss 2.0000f" in text
    assert "cw_clk clk vss 3.5000f" in text
    assert "cw_wlen wlen vss 1.0000f" in text
    assert "cw_row2 row2 vss 1.0000f" in text
    assert "* 19 nets, 25.5 fF of wiring in all" in text


def test_a_net_without_capacitance_fails(tmp_path):
    with pytest.raises(converter.NetlistError, match="no SPEF capacitance"):
        convert(tmp_path, SPEF.replace("*D_NET *1 0.002\n", ""))


def test_a_net_outside_the_netlist_fails(tmp_path):
    with pytest.raises(converter.NetlistError, match="not in the netlist"):
        convert(tmp_path, SPEF + "*D_NET other 0.001\n")
