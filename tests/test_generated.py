"""Generated files are up to date"""

import importlib.util
from pathlib import Path

import pytest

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


def level_at(points, moment):
    level = points[0][1]
    for time, value in points:
        if time <= moment:
            level = value
    return level


def test_setup_hold_inputs_are_valid_only_in_their_window():
    bench = next(bench for bench in march.benches() if bench.name == "setup_hold")
    levels = bench.levels()
    for pin in ["ce", "we", "a0", "a5", "d0", "d3"]:
        points = bench.pwl(pin)
        for index in range(1, len(levels)):
            edge = bench.first_edge + index * bench.period
            want = levels[index][pin]
            assert level_at(points, edge - march.SETUP_LIMIT_NS + 0.1) == want
            assert level_at(points, edge + march.HOLD_LIMIT_NS - 0.01) == want
            assert level_at(points, edge - march.SETUP_LIMIT_NS - 0.1) == 1 - want
            assert level_at(points, edge + march.HOLD_LIMIT_NS + 0.1) == 1 - levels[index + 1][pin] \
                if index + 1 < len(levels) else True


def test_mode_changes_follow_a_read_and_precede_the_next_by_the_settling_time():
    bench = next(bench for bench in march.benches() if bench.name == "mode_change")
    reads = [index for index, cycle in enumerate(bench.cycles) if cycle[0] == "R"]
    for index, pin, level in bench.changes:
        moment = bench.first_edge + (index + 0.5) * bench.period
        assert level_at(bench.pwl(pin), moment + 0.1) == level
        assert bench.cycles[index][0] == "N"
        if (pin, level) != ("stby", 0):
            assert index - 1 in reads
        following = min(read for read in reads if read > index)
        assert bench.first_edge + following * bench.period - moment >= 100.0


def test_retention_words_differ_and_cover_both_values_in_every_column():
    cycles, idle = march.retention_cycles()
    writes = [(address, data) for operation, address, data in cycles if operation == "W"]
    assert len(writes) == 16 and len({data for address, data in writes}) == 16
    for column in range(march.COLUMNS):
        bit, select = divmod(column, 4)
        values = {data >> bit & 1 for address, data in writes if address & 3 == select}
        assert values == {0, 1}, f"column {column} sees only {values}"


def test_retention_standby_has_the_clock_stopped_and_the_bias_settled():
    bench = next(bench for bench in march.benches() if bench.name == "retention")
    index, length = bench.standby
    stby = bench.pwl("stby")
    rises = [time for (time, level), (after, next_level) in zip(stby, stby[1:]) if level == 0 and next_level == 1]
    falls = [after for (time, level), (after, next_level) in zip(stby, stby[1:]) if level == 1 and next_level == 0]
    # the first fall ends the standby at the start, the second the one after the writes
    assert len(rises) == 1 and len(falls) == 2
    assert falls[1] - rises[0] >= length
    assert rises[0] >= bench.edge(index) + bench.period / 2
    clock = bench.clock()
    assert all(level == 0 for time, level in clock if rises[0] <= time < bench.edge(index + 1) - march.EDGE_NS / 2)
    assert bench.edge(index + 1) - falls[1] >= march.BIAS_SETTLE_NS


def test_retention_starts_in_standby_and_reads_the_preset_words_first():
    bench = next(bench for bench in march.benches() if bench.name == "retention")
    stby = bench.pwl("stby")
    assert stby[0] == (0.0, 1)
    wake = next(after for (time, level), (after, next_level) in zip(stby, stby[1:]) if level == 1 and next_level == 0)
    assert wake == pytest.approx(march.WAKE_NS + march.EDGE_NS)
    assert bench.edge(0) - wake >= march.BIAS_SETTLE_NS
    assert all(level == 0 for time, level in bench.clock() if time < bench.edge(0) - march.EDGE_NS)
    reset = bench.pwl("rst_n")
    release = next(after for (time, level), (after, next_level) in zip(reset, reset[1:]) if level == 0 and next_level == 1)
    assert wake < release < bench.edge(0)
    preset = march.preset_cells()
    reads = bench.cycles[:march.ROWS]
    assert all(operation == "R" for operation, address, data in reads)
    for operation, address, data in reads:
        row, select = address >> 2, address & 3
        assert data == sum(preset[(row, bit * 4 + select)] << bit for bit in range(march.BITS))
