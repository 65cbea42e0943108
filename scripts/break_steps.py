#!/usr/bin/env python3
"""Solver steps in the latch windows"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from kudsa13 import march, measure  # noqa: E402


def windows(bench, supply):
    """Start and end of each read's breakpoint window at a supply, in seconds."""
    spans = []
    corners = bench.breakpoints(supply)[1:]
    start = None
    for (time, level), following in zip(corners, corners[1:] + [(None, None)]):
        if start is None:
            start = time
        if following[0] is None or following[0] - time > march.BREAK_PITCH_NS * 1.5:
            spans.append((start * 1e-9, time * 1e-9))
            start = None
    return spans


def main(argv=None):
    parser = argparse.ArgumentParser(prog="break_steps")
    parser.add_argument("bench", help="macro bench whose stimulus placed the breakpoints")
    parser.add_argument("waves", help="wrdata file of that run, time first")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply of that run, in V (default 1.2)")
    arguments = parser.parse_args(argv)

    benches = {bench.name: bench for bench in march.benches()}
    if arguments.bench not in benches:
        print(f"break_steps: no macro bench {arguments.bench}", file=sys.stderr)
        return 1
    spans = windows(benches[arguments.bench], march.nearest_supply(arguments.vdd))
    if not spans:
        print(f"break_steps: {arguments.bench} has no breakpoint windows", file=sys.stderr)
        return 1
    try:
        time = measure.read_waves(arguments.waves)["time"]
    except measure.MeasureError as error:
        print(f"break_steps: {error}", file=sys.stderr)
        return 1

    # Sort each step into a window or the rest of the run
    inside, outside = [], []
    limit = march.BREAK_PITCH_NS * 1e-9 * (1 + 1e-6)
    for before, after in zip(time, time[1:]):
        middle = (before + after) / 2
        if any(start <= middle <= stop for start, stop in spans):
            inside.append(after - before)
        else:
            outside.append(after - before)
    covered = sum(stop - start for start, stop in spans)
    print(f"windows: {len(spans)}, {covered * 1e9:.2f} ns of {time[-1] * 1e9:.1f} ns")
    print(f"timepoints: {len(time)}, {len(inside)} steps inside the windows, {len(outside)} outside")
    print(f"largest step inside: {max(inside) * 1e12:.2f} ps, mean {sum(inside) / len(inside) * 1e12:.2f} ps")
    if outside:
        print(f"largest step outside: {max(outside) * 1e12:.1f} ps, mean {sum(outside) / len(outside) * 1e12:.1f} ps")
    if max(inside) > limit:
        print(f"break_steps: a step inside a window exceeds {march.BREAK_PITCH_NS * 1e3:.0f} ps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
