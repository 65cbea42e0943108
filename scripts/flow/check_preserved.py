#!/usr/bin/env python3
"""Check the routed netlist for the preserved controller cells."""

import re
import sys
from pathlib import Path

EXPECTED = {
    "u_chain.u_delay1": "sg13g2_dlygate4sd3_1",
    "u_chain.u_delay2": "sg13g2_dlygate4sd2_1",
    "u_chain.u_delay3": "sg13g2_dlygate4sd3_1",
    "u_chain.u_delay4": "sg13g2_dlygate4sd3_1",
    "u_chain.u_release": "sg13g2_dlygate4sd1_1",
    "u_chain.u_tap": "sg13g2_mux2_1",
    "u_hold_command": "sg13g2_or2_2",
    "u_hold_address": "sg13g2_or2_2",
    "u_wlen": "sg13g2_and2_1",
    "u_pre_release": "sg13g2_and2_1",
    "u_pre_gate": "sg13g2_a21oi_2",
    "u_pre_driver": "sg13g2_inv_4",
    "u_wden": "sg13g2_and2_1",
    "u_sae": "sg13g2_and3_2",
    "u_ce_latch": "sg13g2_dllrq_1",
    "u_we_latch": "sg13g2_dllrq_1",
    "u_speed_latch": "sg13g2_dllrq_1",
    "u_stby_latch": "sg13g2_dllrq_1",
}
EXPECTED.update({f"g_addr[{i}].u_latch": "sg13g2_dllrq_1" for i in range(6)})
EXPECTED.update({f"g_data[{i}].u_latch": "sg13g2_dllrq_1" for i in range(4)})

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(", re.M)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: check_preserved.py NETLIST")
    path = Path(sys.argv[1])
    if not path.is_file():
        sys.exit(f"check_preserved: {path} is missing")

    # Collect instances and their cells
    cells = {}
    for cell, name in INSTANCE.findall(path.read_text()):
        cells[name.lstrip("\\")] = cell
    if not cells:
        sys.exit(f"check_preserved: no kit cells in {path}")

    # Compare with the cells as instantiated
    problems = []
    for name, cell in EXPECTED.items():
        found = cells.get(name)
        if found != cell:
            problems.append(f"{name}: expected {cell}, found {found or 'nothing'}")
    latches = sum(1 for cell in cells.values() if cell == "sg13g2_dllrq_1")
    if latches != 14:
        problems.append(f"{latches} sg13g2_dllrq_1 latches, expected 14")
    for problem in problems:
        print(f"check_preserved: {problem}")
    if problems:
        sys.exit(1)
    print(f"check_preserved: chain, clock gates and 14 latches intact among {len(cells)} cells")


if __name__ == "__main__":
    main()
