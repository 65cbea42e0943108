#!/usr/bin/env python3
"""Analysis time of each sign-off bench

Sums ngspice's own total analysis time, which each bench appends to cpu.txt
in its run folder, over the runs that signoff made under build/signoff. It
is elapsed time, so it grows with the load on the machine.
"""
import collections
import pathlib
import re
import sys

TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def run_seconds(path):
    values = [float(match) for match in TIME.findall(path.read_text())]
    if not values:
        sys.exit(f"cpu_times: no analysis time in {path}")
    return sum(values)


def main(roots):
    benches = collections.defaultdict(list)
    for root in map(pathlib.Path, roots):
        if not root.is_dir():
            sys.exit(f"cpu_times: no run folder {root}")
        for path in sorted(root.rglob("cpu.txt")):
            bench = path.parent.parent.name
            where = "fault" if "faults" in path.parts else "run"
            benches[(root.name, bench, where)].append(run_seconds(path))
    if not benches:
        sys.exit("cpu_times: no cpu.txt under " + " ".join(roots))

    # one line a bench, then the total
    total = 0.0
    print(f"{'configuration':14} {'bench':14} {'kind':6} {'runs':>5} {'min s':>8} {'max s':>8} {'minutes':>8}")
    for (config, bench, where), seconds in sorted(benches.items()):
        total += sum(seconds)
        print(f"{config:14} {bench:14} {where:6} {len(seconds):5d} {min(seconds):8.1f} {max(seconds):8.1f} {sum(seconds) / 60:8.1f}")
    print(f"ngspice analysis time of all runs: {total / 60:.1f} minutes")


if __name__ == "__main__":
    main(sys.argv[1:])
