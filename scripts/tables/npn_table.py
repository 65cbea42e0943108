#!/usr/bin/env python3
"""npn13G2 Vbe, beta and fT tables."""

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
HBT_CORNERS = ["typ", "wcs", "bcs"]
TEMPS_C = [-40, 25, 85]
# Collector held at the base voltage (VCB = 0), as in the sense pair with its bases on the data lines
VBE_START, VBE_STOP, VBE_STEP = 0.45, 1.05, 0.005
AC_VBE = [round(0.54 + 0.02 * k, 3) for k in range(24)]
IC_GRID = [1e-6 * 10 ** (k / 4) for k in range(13)]
IC_REPORT = 10e-6

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "build" / "tables"
PLOT = ROOT / "doc" / "npn.png"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        sys.exit(f"npn_table: PDK_ROOT does not hold {KIT}")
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
        sys.exit("npn_table: no osdi lines in the kit's .spiceinit")
    return lines


def run_ngspice(deck, folder, name, osdi):
    (folder / ".spiceinit").write_text("\n".join(osdi) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or any(line.lstrip().lower().startswith("error") for line in text.splitlines()):
        sys.exit(f"npn_table: ngspice failed on {name}:\n{text[-2000:]}")


# Write the deck for one corner and temperature
def deck_text(kit, corner, temp):
    models = kit / "libs.tech/ngspice/models/cornerHBT.lib"
    ac_points = " ".join(f"{v:.3f}" for v in AC_VBE)
    return "\n".join([
        f"npn13G2 sweep, hbt {corner}, {temp} C",
        f".lib {models} hbt_{corner}",
        f".temp {temp}",
        "* DC: collector tied to the base through a current probe",
        "vbd bd 0 0.7",
        "vcd bd cd 0",
        "xqd cd bd 0 0 npn13G2 Nx=1",
        "* AC: collector on its own source, so it is an AC short",
        "vba ba 0 dc 0.7 ac 1",
        "vca ca 0 dc 0.7",
        "xqa ca ba 0 0 npn13G2 Nx=1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vbd {VBE_START} {VBE_STOP} {VBE_STEP}",
        "wrdata dc.txt i(vbd) i(vcd)",
        f"foreach vbe {ac_points}",
        "  alter vba dc = $vbe",
        "  alter vca dc = $vbe",
        "  ac dec 20 1e6 1e12",
        "  let h21 = mag(i(vca)/i(vba))",
        "  wrdata ac_$vbe h21",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


# Transit frequency from the -20 dB/decade part of |h21|
def transit_frequency(freq, h21):
    beta0 = h21[0]
    band = (h21 > 2) & (h21 < beta0 / 5)
    if band.sum() < 3:
        return np.nan
    return float(np.median(freq[band] * h21[band]))


def main():
    kit = kit_root()
    osdi = osdi_lines(kit)
    TABLES.mkdir(parents=True, exist_ok=True)
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    rows = []
    curves = {}

    with tempfile.TemporaryDirectory(prefix="kudsa13_npn_") as scratch:
        folder = Path(scratch)
        for corner in HBT_CORNERS:
            for temp in TEMPS_C:
                # Sweep one corner and temperature
                print(f"npn_table: hbt {corner} at {temp} C", flush=True)
                run_ngspice(deck_text(kit, corner, temp), folder, f"npn_{corner}_{temp}", osdi)

                # Read the DC sweep
                data = np.loadtxt(folder / "dc.txt", skiprows=1)
                vbe = data[:, 0]
                total = -data[:, 1]
                collector = data[:, 2]
                base = total - collector
                if np.any(np.diff(collector) <= 0):
                    sys.exit(f"npn_table: collector current not monotonic at hbt {corner}, {temp} C")

                # Read the AC points and place them on the DC curve
                ft_vbe, ft_values = [], []
                for point in AC_VBE:
                    ac = np.loadtxt(folder / f"ac_{point:.3f}", skiprows=1)
                    ft = transit_frequency(ac[:, 0], ac[:, 1])
                    if np.isfinite(ft):
                        ft_vbe.append(point)
                        ft_values.append(ft)

                # Interpolate onto the collector-current grid
                log_ic = np.log10(collector)
                for ic in IC_GRID:
                    v = float(np.interp(np.log10(ic), log_ic, vbe))
                    beta = float(np.interp(v, vbe, collector / base))
                    ft = 10 ** float(np.interp(v, ft_vbe, np.log10(ft_values), left=np.nan, right=np.nan))
                    rows.append([corner, temp, f"{ic:.4g}", f"{v:.4f}", f"{beta:.1f}", f"{ft / 1e9:.2f}"])
                curves[(corner, temp)] = (collector, vbe, collector / base)

    # Write the table
    path = TABLES / "npn13g2.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["hbt", "temp_c", "ic_a", "vbe_v", "beta", "ft_ghz"])
        writer.writerows(rows)
    print(f"npn_table: wrote {path.relative_to(ROOT)} ({len(rows)} rows)")

    # Print the figures used for sizing
    for row in rows:
        if abs(float(row[2]) - IC_REPORT) < 1e-9:
            print(f"npn_table: hbt {row[0]} {row[1]:>3} C at 10 uA: Vbe {row[3]} V, beta {row[4]}, fT {row[5]} GHz")

    # Plot Vbe and beta at the typical corner
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=80)
    for temp, colour in zip(TEMPS_C, ["tab:blue", "tab:green", "tab:red"]):
        collector, vbe, beta = curves[("typ", temp)]
        keep = (collector > 1e-7) & (collector < 3e-3)
        axes[0].semilogx(collector[keep], vbe[keep], color=colour, label=f"{temp} C")
        axes[1].semilogx(collector[keep], beta[keep], color=colour)
    axes[0].set_ylabel("Vbe (V)")
    axes[1].set_ylabel("beta")
    for axis in axes:
        axis.set_xlabel("IC (A)")
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle("npn13G2 Nx=1, hbt typ, VCB = 0", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOT)
    plt.close(figure)
    print(f"npn_table: wrote {PLOT.relative_to(ROOT)} ({PLOT.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
