"""Latch breakpoints of the benches"""

import pytest

from kudsa13 import march


def windows(points, pitch=march.BREAK_PITCH_NS):
    """Corner runs of the breakpoint source, split where the pitch breaks."""
    runs, current = [], []
    for time, level in points[1:]:
        if current and time - current[-1][0] > 1.5 * pitch:
            runs.append(current)
            current = []
        current.append((time, level))
    return runs + ([current] if current else [])


@pytest.mark.parametrize("supply", march.SUPPLIES_V)
@pytest.mark.parametrize("bench", march.benches(), ids=lambda bench: bench.name)
def test_every_read_and_nothing_else_gets_a_window(bench, supply):
    reads = [index for index, cycle in enumerate(bench.cycles) if cycle[0] == "R"]
    pitch = bench.pitch()
    runs = windows(bench.breakpoints(supply), pitch)
    assert len(runs) == len(reads)
    for index, run in zip(reads, runs):
        start, stop = bench.break_window(index, supply)
        edge = bench.edge(index)
        assert run[0][0] == pytest.approx(edge + start)
        assert run[-1][0] >= edge + stop - 1e-9
        assert run[-1][0] < edge + stop + 2 * pitch
        assert run[0][1] == 0 and run[-1][1] == 0


@pytest.mark.parametrize("supply", march.SUPPLIES_V)
@pytest.mark.parametrize("bench", march.benches(), ids=lambda bench: bench.name)
def test_every_window_starts_after_a_rising_clock_edge_of_the_stimulus(bench, supply):
    """The windows against the clock source itself, so that a pause after a
    standby (retention) cannot leave a read without its window."""
    points = bench.clock()
    rises = [(before[0] + after[0]) / 2 for before, after in zip(points, points[1:])
             if before[1] == 0 and after[1] == 1]
    reads = [index for index, cycle in enumerate(bench.cycles) if cycle[0] == "R"]
    starts = sorted({bench.break_window(index, supply)[0] for index in reads})
    pitch = bench.pitch()
    for run in windows(bench.breakpoints(supply), pitch):
        assert any(run[0][0] == pytest.approx(rise + start) for rise in rises for start in starts)


@pytest.mark.parametrize("supply", march.SUPPLIES_V)
@pytest.mark.parametrize("bench", march.benches(), ids=lambda bench: bench.name)
def test_corners_are_evenly_pitched_and_alternate(bench, supply):
    pitch = bench.pitch()
    for run in windows(bench.breakpoints(supply), pitch):
        for (before, old), (after, new) in zip(run, run[1:]):
            assert after - before == pytest.approx(pitch)
            assert old != new


def test_windows_hold_every_measured_latch_edge_and_the_time_after_it():
    for table, windows_ns in ((march.LATCH_EDGES_NS, march.BREAK_WINDOWS_NS),
                              (march.SAE_LATCH_EDGES_NS, march.SAE_BREAK_WINDOWS_NS)):
        assert set(table) == {(speed, supply) for speed in (0, 1) for supply in march.SUPPLIES_V}
        for key, edges in table.items():
            start, stop = windows_ns[key]
            assert start <= min(edges) - march.WINDOW_LEAD_NS + 0.005
            assert stop >= max(edges) + march.WINDOW_TAIL_NS - 0.005
            assert march.WINDOW_TAIL_NS >= 0.6


def test_a_run_takes_the_window_of_the_nearest_supply():
    assert march.nearest_supply(1.08) == 1.08
    assert march.nearest_supply(1.2) == 1.2
    assert march.nearest_supply(1.32) == 1.32
    assert march.nearest_supply(1.15) == 1.2
    assert march.nearest_supply(1.27) == 1.32


def evaluate(expression, vdd):
    """A numparam expression of supply_delay: nested (condition ? then : else), with vdd < number conditions."""
    expression = expression.strip()
    while expression.startswith("(") and expression.endswith(")") and top_level(expression[1:-1]):
        expression = expression[1:-1].strip()
    depth, question = 0, None
    for index, character in enumerate(expression):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth == 0 and character == "?" and question is None:
            question = index
        elif depth == 0 and character == ":" and question is not None:
            condition = expression[:question].split()
            assert condition[0] == "vdd" and condition[1] == "<"
            branch = expression[question + 1:index] if vdd < float(condition[2]) else expression[index + 1:]
            return evaluate(branch, vdd)
    return {"sae_first": 0.0}.get(expression, None) if not expression[0].isdigit() else float(expression)


def top_level(inner):
    """Whether the parentheses around inner enclose the whole expression."""
    depth = 0
    for character in inner:
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth < 0:
            return False
    return depth == 0


@pytest.mark.parametrize("vdd", [1.0, 1.08, 1.13, 1.15, 1.2, 1.25, 1.27, 1.32, 1.4])
def test_one_source_is_active_at_each_supply(vdd):
    active = [supply for supply in march.SUPPLIES_V if evaluate(march.supply_delay(supply, "0"), vdd) == 0]
    assert active == [march.nearest_supply(vdd)]


def test_macro_stimulus_gates_each_supply_source():
    bench = next(bench for bench in march.benches() if bench.name == "march_fast")
    text = bench.stimulus(march.preset_cells())
    for supply in march.SUPPLIES_V:
        tag = march.supply_tag(supply)
        assert f"vbreak{tag} latch_breaks{tag} 0 pwl(" in text
    assert text.count(") td={") == len(march.SUPPLIES_V)


def test_split_breaks_its_step_across_sae_and_holds_every_measured_sae_edge():
    bench = next(bench for bench in march.benches() if bench.name == "split")
    assert bench.breaks == "sae" and bench.speed == 1
    for supply, edges in march.SAE_EDGES_NS.items():
        start, stop = march.SAE_EDGE_WINDOWS_NS[(1, supply)]
        assert start <= min(edges) - march.SAE_EDGE_LEAD_NS + 0.005
        assert stop >= max(edges) + march.SAE_EDGE_LEAD_NS - 0.005
    assert set(march.SAE_EDGES_NS) == set(march.SUPPLIES_V)


def test_mode_change_reads_take_the_window_of_their_mode():
    bench = next(bench for bench in march.benches() if bench.name == "mode_change")
    reads = [index for index, cycle in enumerate(bench.cycles) if cycle[0] == "R"]
    assert [bench.speed_at(index) for index in reads] == [1, 1, 0, 1]


def test_column_windows_fit_the_fast_period():
    for (speed, supply), (start, stop) in march.SAE_BREAK_WINDOWS_NS.items():
        assert 0 < start < stop < 10.0
    text = march.column_breaks()
    assert text.count("r=0 td=") == 2 * len(march.SUPPLIES_V)
