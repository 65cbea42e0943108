#!/usr/bin/env python3
"""sg13_lv MOS gm/ID tables."""

import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

KIT = "ihp-sg13g2"
LENGTHS_UM = [0.13, 0.2, 0.5]
TEMPS_C = [-40, 25, 85]
VDD = 1.2
VGS_STOP = 1.32
VGS_STEP = 0.01
# Drain biases: each table point takes gds from the two neighbours 10 mV away
VDS_POINTS = [VDD / 2, VDD]
VDS_DELTA = 0.01

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "build" / "tables"
PLOT = ROOT / "doc" / "gmid.png"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        sys.exit(f"mos_table: PDK_ROOT does not hold {KIT}")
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
        sys.exit("mos_table: no osdi lines in the kit's .spiceinit")
    return lines


def run_ngspice(deck, folder, name, osdi):
    (folder / ".spiceinit").write_text("\n".join(osdi) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or any(line.lstrip().lower().startswith("error") for line in text.splitlines()):
        sys.exit(f"mos_table: ngspice failed on {name}:\n{text[-2000:]}")


def drain_points():
    return [vds + step for vds in VDS_POINTS for step in (-VDS_DELTA, 0.0, VDS_DELTA)]


# Write the deck for one temperature
def deck_text(kit, temp):
    models = kit / "libs.tech/ngspice/models/cornerMOSlv.lib"
    lines = [
        f"sg13_lv gm/ID sweep at {temp} C",
        f".lib {models} mos_tt",
        f".temp {temp}",
        "vg g 0 0",
        "vd d 0 0",
        "egp gp 0 g 0 -1",
        "edp dp 0 d 0 -1",
    ]
    probes = []
    for index, length in enumerate(LENGTHS_UM):
        lines += [
            f"vsn{index} d dn{index} 0",
            f"xn{index} dn{index} g 0 0 sg13_lv_nmos w=1u l={length}u",
            f"vsp{index} dp dp{index} 0",
            f"xp{index} dp{index} gp 0 0 sg13_lv_pmos w=1u l={length}u",
        ]
        probes += [f"i(vsn{index})", f"i(vsp{index})"]
    drains = drain_points()
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"foreach vds {' '.join(f'{v:.3f}' for v in drains)}",
        "  alter vd dc = $vds",
        f"  dc vg 0 {VGS_STOP} {VGS_STEP}",
        f"  wrdata sweep_$vds {' '.join(probes)}",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Turn three drain sweeps into gm/ID, ID/W and gm/gds
def figures(vgs, low, mid, high):
    current = np.abs(mid)
    gm = np.gradient(current, vgs)
    gds = (np.abs(high) - np.abs(low)) / (2 * VDS_DELTA)
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(current > 0, gm / current, np.nan)
        gain = np.where(gds > 0, gm / gds, np.nan)
    return current * 1e6, gm_id, gain


def main():
    kit = kit_root()
    osdi = osdi_lines(kit)
    TABLES.mkdir(parents=True, exist_ok=True)
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    rows = {"nmos": [], "pmos": []}
    curves = {}

    with tempfile.TemporaryDirectory(prefix="kudsa13_mos_") as scratch:
        folder = Path(scratch)
        for temp in TEMPS_C:
            # Sweep every length at this temperature
            print(f"mos_table: sweeping nmos and pmos at {temp} C", flush=True)
            run_ngspice(deck_text(kit, temp), folder, f"mos_{temp}", osdi)

            # Read the six drain sweeps
            sweeps = []
            for vds in drain_points():
                sweeps.append(np.loadtxt(folder / f"sweep_{vds:.3f}", skiprows=1))
            vgs = sweeps[0][:, 0]

            # Reduce to table rows
            for point, vds in enumerate(VDS_POINTS):
                low, mid, high = sweeps[3 * point:3 * point + 3]
                for index, length in enumerate(LENGTHS_UM):
                    for offset, device in enumerate(["nmos", "pmos"]):
                        column = 1 + 2 * index + offset
                        id_w, gm_id, gain = figures(vgs, low[:, column], mid[:, column], high[:, column])
                        curves[(device, length, temp, vds)] = (vgs, id_w, gm_id, gain)
                        for i in range(len(vgs)):
                            rows[device].append([length, temp, round(vds, 3), round(vgs[i], 3),
                                                 f"{id_w[i]:.5g}", f"{gm_id[i]:.5g}", f"{gain[i]:.5g}"])

    # Write one CSV per device
    header = ["l_um", "temp_c", "vds_v", "vgs_v", "id_ua_per_um", "gm_id_per_v", "gm_gds"]
    for device, table in rows.items():
        path = TABLES / f"mos_{device}.csv"
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(header)
            writer.writerows(table)
        print(f"mos_table: wrote {path.relative_to(ROOT)} ({len(table)} rows)")

    # Print the on-currents used for sizing
    for device in ["nmos", "pmos"]:
        for temp in TEMPS_C:
            vgs, id_w, _, _ = curves[(device, 0.13, temp, VDD)]
            on = np.interp(VDD, vgs, id_w)
            print(f"mos_table: {device} L=0.13 {temp:>3} C  ID/W at VGS=VDS={VDD} V: {on:.0f} uA/um")

    # Plot the curves at 25 C, VDS = VDD/2
    figure, axes = plt.subplots(1, 3, figsize=(9, 3), dpi=80)
    colours = {0.13: "tab:blue", 0.2: "tab:orange", 0.5: "tab:green"}
    for device, style in [("nmos", "-"), ("pmos", "--")]:
        for length in LENGTHS_UM:
            vgs, id_w, gm_id, gain = curves[(device, length, 25, VDD / 2)]
            keep = vgs >= 0.1
            label = f"{device} L={length}"
            axes[0].plot(vgs[keep], gm_id[keep], style, color=colours[length], label=label)
            axes[1].semilogy(vgs[keep], id_w[keep], style, color=colours[length])
            axes[2].semilogy(vgs[keep], gain[keep], style, color=colours[length])
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[1].set_ylabel("ID/W (uA/um)")
    axes[2].set_ylabel("gm/gds")
    for axis in axes:
        axis.set_xlabel("|VGS| (V)")
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=6)
    figure.suptitle(f"sg13_lv, tt, 25 C, |VDS| = {VDD / 2:.2f} V", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOT)
    plt.close(figure)
    print(f"mos_table: wrote {PLOT.relative_to(ROOT)} ({PLOT.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
