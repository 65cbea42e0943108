"""Generated files are up to date"""

import importlib.util
from pathlib import Path

from kudsa13 import march

ROOT = Path(__file__).resolve().parent.parent


def test_bench_stimuli_match_their_generator(tmp_path):
    for path in march.write_all(tmp_path):
        committed = ROOT / "benches" / "stim" / path.name
        assert committed.exists(), f"{committed} is missing"
        assert committed.read_text() == path.read_text(), f"{committed} is stale: run make stim"


def test_array_matches_its_generator():
    spec = importlib.util.spec_from_file_location("make_array", ROOT / "spice" / "make_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "spice" / "array.sp").read_text() == module.netlist(), "spice/array.sp is stale: run make array"


def test_march_switches_two_bits_and_holds_two():
    start, cycles = march.march_cycles()
    reads = [data for operation, address, data in cycles if operation == "R"]
    assert len(cycles) == 64 and len(reads) == 32
    previous = start
    for data in reads:
        assert bin(previous ^ data).count("1") == 2
        previous = data


def test_march_touches_each_row_once_and_each_select_four_times():
    start, cycles = march.march_cycles()
    writes = [address for operation, address, data in cycles[:16]]
    assert sorted(address >> 2 for address in writes) == list(range(16))
    assert [sum(1 for address in writes if address & 3 == select) for select in range(4)] == [4, 4, 4, 4]
