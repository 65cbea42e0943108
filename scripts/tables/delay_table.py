#!/usr/bin/env python3
"""FO4 and delay-cell delays per corner."""

import csv
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"
DELAY_CELLS = ["sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1"]

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "kudsa13.limits.toml"
TABLES = ROOT / "build" / "tables"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        sys.exit(f"delay_table: PDK_ROOT does not hold {KIT}")
    return Path(root, KIT)


# Take the OSDI lines of the kit's .spiceinit with the kit path filled in
def osdi_lines(kit):
    lines = []
    for line in (kit / "libs.tech/ngspice/.spiceinit").read_text().splitlines():
        if line.strip().startswith("osdi"):
            path = line.split(None, 1)[1].strip().strip("'\"")
            path = path.replace("$PDK_ROOT/$PDK", str(kit))
            lines.append(f"osdi '{path}'")
    if not lines:
        sys.exit("delay_table: no osdi lines in the kit's .spiceinit")
    return lines


def run_ngspice(deck, folder, name, osdi):
    (folder / ".spiceinit").write_text("\n".join(osdi) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or any(line.lstrip().lower().startswith("error") for line in text.splitlines()):
        sys.exit(f"delay_table: ngspice failed on {name}:\n{text[-2000:]}")
    return text


# Write the deck for one corner
def deck_text(kit, corner):
    models = kit / "libs.tech/ngspice/models/cornerMOSlv.lib"
    cells = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    vdd = corner["vdd"]
    lines = [
        f"FO4 and delay cells at {corner['name']}",
        f".lib {models} mos_{corner['process']}",
        f".include {cells}",
        f".temp {corner['temp']}",
        ".option klu",
        f"vdd vdd 0 {vdd}",
        f"vin in 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)",
        "* FO4 chain: every stage drives four inv_1 inputs",
        "xs0 n1 in vdd 0 sg13g2_inv_1",
        "xs1 n2 n1 vdd 0 sg13g2_inv_1",
        "xdut n3 n2 vdd 0 sg13g2_inv_1",
        "xs3 n4 n3 vdd 0 sg13g2_inv_1",
    ]
    for node in ["n1", "n2", "n3", "n4"]:
        for k in range(3):
            lines.append(f"xload_{node}_{k} {node}_dummy{k} {node} vdd 0 sg13g2_inv_1")
    lines.append("* Delay cells, each loaded by a copy of itself as in the chain")
    for index, cell in enumerate(DELAY_CELLS):
        lines += [
            f"xa{index} d{index}a in vdd 0 sg13g2_inv_1",
            f"xb{index} d{index}b d{index}a vdd 0 sg13g2_inv_1",
            f"xdly{index} d{index}x d{index}b vdd 0 {cell}",
            f"xnext{index} d{index}y d{index}x vdd 0 {cell}",
        ]
    half = vdd / 2
    lines += [
        ".control",
        "set num_threads=1",
        "tran 5p 11n",
        f"meas tran fo4_fall trig v(n2) val={half} rise=1 targ v(n3) val={half} fall=1",
        f"meas tran fo4_rise trig v(n2) val={half} fall=1 targ v(n3) val={half} rise=1",
    ]
    for index in range(len(DELAY_CELLS)):
        lines += [
            f"meas tran dly{index}_rise trig v(d{index}b) val={half} rise=1 targ v(d{index}x) val={half} rise=1",
            f"meas tran dly{index}_fall trig v(d{index}b) val={half} fall=1 targ v(d{index}x) val={half} fall=1",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        sys.exit(f"delay_table: measurement {name} missing")
    value = float(match.group(1))
    if not 0 < value < 5e-9:
        sys.exit(f"delay_table: measurement {name} = {value} out of range")
    return value * 1e12


def main():
    kit = kit_root()
    osdi = osdi_lines(kit)
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    TABLES.mkdir(parents=True, exist_ok=True)
    rows = []

    with tempfile.TemporaryDirectory(prefix="kudsa13_delay_") as scratch:
        folder = Path(scratch)
        for corner in corners:
            # Simulate one corner
            print(f"delay_table: {corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C)", flush=True)
            text = run_ngspice(deck_text(kit, corner), folder, corner["name"], osdi)

            # Collect the delays
            results = [("fo4_inv_1", "4 x inv_1", measured(text, "fo4_rise"), measured(text, "fo4_fall"))]
            for index, cell in enumerate(DELAY_CELLS):
                results.append((cell, "1 x itself", measured(text, f"dly{index}_rise"), measured(text, f"dly{index}_fall")))
            for cell, load, rise, fall in results:
                rows.append([corner["name"], corner["process"], corner["vdd"], corner["temp"], cell, load,
                             f"{rise:.1f}", f"{fall:.1f}", f"{(rise + fall) / 2:.1f}"])

    # Write the table
    path = TABLES / "delays.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "process", "vdd_v", "temp_c", "cell", "load", "rise_ps", "fall_ps", "mean_ps"])
        writer.writerows(rows)
    print(f"delay_table: wrote {path.relative_to(ROOT)} ({len(rows)} rows, kit schematic netlists)")

    # Print the mean delays
    names = ["fo4_inv_1"] + DELAY_CELLS
    print("delay_table: mean delay (ps)  " + "  ".join(f"{n.replace('sg13g2_', ''):>16}" for n in names))
    for corner in corners:
        values = {row[4]: row[8] for row in rows if row[0] == corner["name"]}
        print(f"delay_table: {corner['name']:>16}  " + "  ".join(f"{values[n]:>16}" for n in names))


if __name__ == "__main__":
    main()
