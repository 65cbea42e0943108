#!/usr/bin/env python3
# Corner crossings run

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "scripts/crossings/crossings.toml"
BENCHES = ["bias_loop", "bias_startup", "offset"]
OUT = ROOT / "build" / "crossings"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def figures_of(folder):
    """Every 'name = number' line of a run's deck and post step, in printed order."""
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            found.setdefault(match.group(1), []).append(value)
    return found


def main():
    corners = [corner["name"] for corner in tomllib.loads((ROOT / CONFIG).read_text())["corner"]]
    failed = []

    for bench in BENCHES:
        # run the bench at every crossing
        print(f"crossings: {bench} at {', '.join(corners)}", flush=True)
        command = ["signoff", "sim", CONFIG, bench, "--samples", "0", "-j", "2", "--out", str(OUT / bench)]
        done = subprocess.run(command, cwd=ROOT)
        if done.returncode:
            failed.append(f"{bench}: signoff sim exited with {done.returncode}")

        # print its figures, corner by corner
        for corner in corners:
            found = figures_of(OUT / bench / "spec" / bench / corner)
            if not found:
                print(f"{bench} {corner}: no value", flush=True)
                failed.append(f"{bench} at {corner}: no value")
                continue
            shown = "; ".join(f"{name} = {', '.join(f'{value:.4g}' for value in values)}" for name, values in found.items())
            print(f"{bench} {corner}: {shown}", flush=True)

    # sum up
    for line in failed:
        print(f"crossings: failed, {line}")
    print(f"crossings: {len(BENCHES)} benches at {len(corners)} crossings, {len(failed)} failures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
