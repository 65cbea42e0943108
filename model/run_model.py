#!/usr/bin/env python3
"""Run the kudsa13 model's March C- in Icarus and print its figures."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from kudsa13.params import MODEL_SOURCES, ParamError, plusargs, read_params  # noqa: E402

READS = 2 * 5 * 64
FIGURES = ["model_access_fast_ns", "model_access_lp_ns", "model_split_min_fast_mv", "model_split_min_lp_mv",
           "model_bit_errors_fast", "model_bit_errors_lp", "model_reads"] + [
           f"model_yield_{mode}_{k}sigma_pct" for k in (3, 4, 5) for mode in ("fast", "lp")]
TIMEOUT_S = 300


def fail(message):
    print(f"run_model: {message}", file=sys.stderr)
    sys.exit(1)


def compile_model(testbench, top, workdir):
    """Compile the model, the controller, the kit cells and a testbench; return the vvp file."""
    for source in MODEL_SOURCES + [testbench]:
        if not Path(source).is_file():
            fail(f"missing source {source}")
    output = Path(workdir) / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)] + [str(s) for s in MODEL_SOURCES + [testbench]]
    result = subprocess.run(command, capture_output=True, text=True)
    # The kit's cell models draw 'sorry' notes on their specify blocks; only errors count
    errors = [line for line in result.stderr.splitlines() if "sorry: ifnone" not in line]
    if result.returncode != 0 or not output.is_file():
        fail("iverilog failed:\n" + "\n".join(errors))
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True)
    parser.add_argument("--seed", type=int, default=13)
    parser.add_argument("--nominal", action="store_true", help="no cell or offset draws")
    parser.add_argument("--workdir", default="build/model")
    args = parser.parse_args()

    try:
        values = read_params(args.params)
    except ParamError as error:
        fail(str(error))
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    print(f"run_model: compiling the model and its March C- testbench in {workdir}", flush=True)
    program = compile_model(ROOT / "model/march_tb.sv", "march_tb", workdir)

    options = plusargs(values) + [f"+seed={args.seed}"] + (["+nominal"] if args.nominal else [])
    print(f"run_model: March C- at {values['corner']}, seed {args.seed}{', nominal' if args.nominal else ''}",
          flush=True)
    try:
        result = subprocess.run(["vvp", "-n", str(program)] + options, capture_output=True, text=True,
                                timeout=TIMEOUT_S, cwd=workdir)
    except subprocess.TimeoutExpired:
        fail(f"simulation did not finish in {TIMEOUT_S} s")
    (workdir / "march.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "march_tb: done" not in result.stdout:
        fail(f"simulation failed (exit {result.returncode}), see {workdir / 'march.log'}:\n"
             + "\n".join((result.stdout + result.stderr).splitlines()[-10:]))

    figures = dict(re.findall(r"^(model_\w+) = (\S+)$", result.stdout, re.M))
    missing = [name for name in FIGURES + ["model_reads_checked"] if name not in figures]
    if missing:
        fail(f"the testbench printed no {', '.join(missing)}")
    made, checked = int(figures["model_reads"]), int(figures["model_reads_checked"])
    if checked < made or made != READS:
        fail(f"the march made {made} reads and checked {checked}, expected {READS}")
    for name in ("model_undefined_reads", "model_rule_violations"):
        if figures.get(name) != "0":
            fail(f"{name} = {figures.get(name)}, see {workdir / 'march.log'}")

    print(f"# source: model (model/kudsa13_model.sv, {args.params})")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
