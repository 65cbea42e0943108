"""Latch breakpoints of the benches"""

import pytest

from kudsa13 import march


def windows(points):
    """Corner runs of the breakpoint source, split where the pitch breaks."""
    runs, current = [], []
    for time, level in points[1:]:
        if current and time - current[-1][0] > 1.5 * march.BREAK_PITCH_NS:
            runs.append(current)
            current = []
        current.append((time, level))
    return runs + ([current] if current else [])


@pytest.mark.parametrize("bench", march.benches(), ids=lambda bench: bench.name)
def test_every_read_and_nothing_else_gets_a_window(bench):
    reads = [index for index, cycle in enumerate(bench.cycles) if cycle[0] == "R"]
    runs = windows(bench.breakpoints())
    assert len(runs) == len(reads)
    for index, run in zip(reads, runs):
        start, stop = march.BREAK_WINDOWS_NS[bench.speed_at(index)]
        edge = bench.edge(index)
        assert run[0][0] == pytest.approx(edge + start)
        assert run[-1][0] >= edge + stop - 1e-9
        assert run[-1][0] < edge + stop + 2 * march.BREAK_PITCH_NS
        assert run[0][1] == 0 and run[-1][1] == 0


@pytest.mark.parametrize("bench", march.benches(), ids=lambda bench: bench.name)
def test_every_window_starts_after_a_rising_clock_edge_of_the_stimulus(bench):
    """The windows against the clock source itself, so that a pause after a
    standby (retention) cannot leave a read without its window."""
    points = bench.clock()
    rises = [(before[0] + after[0]) / 2 for before, after in zip(points, points[1:])
             if before[1] == 0 and after[1] == 1]
    starts = sorted({march.BREAK_WINDOWS_NS[level][0] for level in (0, 1)})
    for run in windows(bench.breakpoints()):
        assert any(run[0][0] == pytest.approx(rise + start) for rise in rises for start in starts)


@pytest.mark.parametrize("bench", march.benches(), ids=lambda bench: bench.name)
def test_corners_are_evenly_pitched_and_alternate(bench):
    for run in windows(bench.breakpoints()):
        for (before, old), (after, new) in zip(run, run[1:]):
            assert after - before == pytest.approx(march.BREAK_PITCH_NS)
            assert old != new


def test_mode_change_reads_take_the_window_of_their_mode():
    bench = next(bench for bench in march.benches() if bench.name == "mode_change")
    reads = [index for index, cycle in enumerate(bench.cycles) if cycle[0] == "R"]
    assert [bench.speed_at(index) for index in reads] == [1, 1, 0, 1]


def test_column_windows_fit_the_fast_period():
    for speed, (start, stop) in march.SAE_BREAK_WINDOWS_NS.items():
        assert 0 < start < stop < 10.0
    text = march.column_breaks()
    assert text.count("r=0 td=") == 2
