#!/usr/bin/env python3
"""Build the model for cocotb in Icarus and run the controller bench."""

import argparse
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
from kudsa13.params import MODEL_SOURCES, plusargs, read_params  # noqa: E402



def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True)
    parser.add_argument("--workdir", required=True)
    args = parser.parse_args()
    workdir = Path(args.workdir).resolve()

    runner = get_runner("icarus")
    runner.build(sources=MODEL_SOURCES, hdl_toplevel="kudsa13_model", build_dir=workdir / "sim_build",
                 timescale=("1ns", "1ps"), always=True, log_file=workdir / "build.log")
    runner.test(test_module="kudsa13_bench", hdl_toplevel="kudsa13_model", test_dir=workdir, seed=13,
                plusargs=plusargs(read_params(args.params)) + ["+nominal"],
                extra_env={"LOGIC_RESULTS": str(workdir / "logic_results.txt")})


if __name__ == "__main__":
    main()
