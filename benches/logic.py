#!/usr/bin/env python3
"""kudsa13 logic bench: Icarus reset test and the cocotb bench around the model"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from kudsa13.params import MODEL_SOURCES, ParamError, plusargs, read_params  # noqa: E402

RESET_SAMPLES = 2 * 8 * 4
MIN_CHECKS = 1800
MIN_READS = 2 * 5 * 64 + 200
TIMEOUT_S = 600


def fail(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def figures(text, where):
    values = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.M)}
    if not values:
        fail(f"no figures in {where}")
    return values


def reset_test(workdir, values):
    print("logic: reset test, compiling", flush=True)
    program = workdir / "reset_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(program)]
    command += [str(source) for source in MODEL_SOURCES + [ROOT / "tests/logic/reset_tb.sv"]]
    result = subprocess.run(command, capture_output=True, text=True)
    (workdir / "reset_build.log").write_text(result.stderr)
    if result.returncode != 0 or not program.is_file():
        # The kit's cell models draw 'sorry' notes on their specify blocks; show the rest
        errors = [line for line in result.stderr.splitlines() if "sorry: ifnone" not in line]
        fail("reset test does not compile:\n" + "\n".join(errors[:20]))

    print("logic: reset test, running", flush=True)
    try:
        result = subprocess.run(["vvp", "-n", str(program)] + plusargs(values), capture_output=True, text=True, timeout=60,
                                cwd=workdir)
    except subprocess.TimeoutExpired:
        fail("reset test did not finish in 60 s")
    (workdir / "reset.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if line.startswith("reset_tb:"):
            print(line, flush=True)
    if result.returncode != 0 or "reset_tb: done" not in result.stdout:
        fail(f"reset test failed to run (exit {result.returncode})")
    values = figures(result.stdout, "the reset test")
    if values.get("samples", 0) != RESET_SAMPLES or "unknown_outputs" not in values:
        fail(f"reset test sampled {values.get('samples', 0)} times, expected {RESET_SAMPLES}")
    return values["unknown_outputs"]


def cocotb_bench(workdir, params):
    print("logic: cocotb bench around the model", flush=True)
    results = workdir / "logic_results.txt"
    results.unlink(missing_ok=True)
    command = [sys.executable, str(ROOT / "tests/logic/run_cocotb.py"), "--params", str(params),
               "--workdir", str(workdir)]
    try:
        result = subprocess.run(command, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"cocotb bench did not finish in {TIMEOUT_S} s")
    if result.returncode != 0 or not results.is_file():
        fail(f"cocotb bench did not complete (exit {result.returncode}, see {workdir / 'build.log'})")

    values = figures(results.read_text(), results)
    for name in ("planned", "checks", "reads", "failures"):
        if name not in values:
            fail(f"{results} has no {name}")
    if values["checks"] != values["planned"] or values["checks"] < MIN_CHECKS or values["reads"] < MIN_READS:
        fail(f"cocotb bench made {values['checks']} checks of {values['planned']} planned "
             f"({values['reads']} reads), expected at least {MIN_CHECKS} checks and {MIN_READS} reads")
    print(f"logic: {values['checks']} checks of Q, {values['reads']} of them after reads", flush=True)
    return values["failures"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "model/kudsa13_tt.params"))
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        values = read_params(args.params)
    except ParamError as error:
        fail(str(error))

    start = time.time()
    unknown = reset_test(workdir, values)
    failures = cocotb_bench(workdir, Path(args.params).resolve())
    print(f"logic: both simulations ran in {time.time() - start:.1f} s", flush=True)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
