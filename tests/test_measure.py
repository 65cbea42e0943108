"""Measurement tests"""

import math
import shutil
from pathlib import Path

import pytest

from kudsa13 import measure

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def run(*arguments):
    return measure.main([str(argument) for argument in arguments] + ["--vdd", str(VDD)])


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition("=")
        found.setdefault(name.strip(), []).append(float(value))
    return found


# crossings and picks

def test_crossing_of_a_known_ramp():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    wave = [0.0, 0.0, 1.2, 1.2]
    assert measure.crossings(time, wave, 0.6, +1) == pytest.approx([1.5e-9], rel=1e-9)
    assert measure.crossings(time, wave, 0.6, -1) == []
    assert measure.crossings(time, wave, 0.3, +1) == pytest.approx([1.25e-9], rel=1e-9)


def test_crossing_window():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    wave = [0.0, 1.2, 0.0, 1.2, 0.0]
    assert measure.crossings(time, wave, 0.6, +1, start=1e-9) == pytest.approx([2.5e-9])
    assert measure.crossings(time, wave, 0.6, -1, stop=3e-9) == pytest.approx([1.5e-9])


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_picks_in_both_orders(values):
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(values, "min") == 1.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")


# march

def march(name, capsys, cells="cells_good"):
    code = run("march", "--pattern", CASES / f"{name}.pattern", "--waves", CASES / f"{name}.waves",
               "--cells", CASES / f"{cells}.cells")
    return code, figures(capsys)


def test_march_access_is_the_slowest_switching_bit(capsys):
    code, found = march("march_good", capsys)
    assert code == 0
    assert found["bit_errors"] == [0]
    assert found["bits_checked"] == [9]
    # bit 3 of the second read switches 2.1 ns (+25 ps ramp to 50 %) after its edge
    assert found["access_ns"][0] == pytest.approx(2.125, abs=0.01)


def test_march_access_worst_in_either_order(capsys):
    code, found = march("march_swapped_order", capsys)
    assert code == 0
    assert found["access_ns"][0] == pytest.approx(2.125, abs=0.01)


def test_march_swapped_edge_is_an_error(capsys):
    code, found = march("march_swapped_edge", capsys)
    assert code == 0
    assert found["bit_errors"] == [1]


def test_march_glitch_on_a_holding_bit_is_an_error(capsys):
    code, found = march("march_glitch", capsys)
    assert code == 0
    assert found["bit_errors"] == [1]


def test_march_cell_in_the_middle_fails(capsys):
    code, found = march("march_good", capsys, cells="cells_middle")
    assert code == 1
    assert "bit_errors" not in found


def test_march_run_short_of_its_pause_fails(tmp_path, capsys):
    pattern = tmp_path / "paused.pattern"
    pattern.write_text((CASES / "march_good.pattern").read_text() + "set pause 1e-06\n")
    code = run("march", "--pattern", pattern, "--waves", CASES / "march_good.waves",
               "--cells", CASES / "cells_good.cells")
    assert code == 1
    assert "bit_errors" not in figures(capsys)


def test_march_counts_a_wrong_cell(tmp_path, capsys):
    pattern = tmp_path / "wrong.pattern"
    pattern.write_text((CASES / "march_good.pattern").read_text().replace("cell 0 0 1", "cell 0 0 0"))
    code = run("march", "--pattern", pattern, "--waves", CASES / "march_good.waves",
               "--cells", CASES / "cells_good.cells")
    assert code == 0
    assert figures(capsys)["bit_errors"] == [1]


def test_march_truncated_output_fails(tmp_path, capsys):
    lines = (CASES / "march_good.waves").read_text().splitlines()
    waves = tmp_path / "cut.waves"
    waves.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    code = run("march", "--pattern", CASES / "march_good.pattern", "--waves", waves,
               "--cells", CASES / "cells_good.cells")
    assert code == 1
    assert "bit_errors" not in figures(capsys)


def test_march_cut_mid_line_fails(tmp_path):
    text = (CASES / "march_good.waves").read_text()
    waves = tmp_path / "cut.waves"
    waves.write_text(text[: len(text) - 30])
    assert run("march", "--pattern", CASES / "march_good.pattern", "--waves", waves,
               "--cells", CASES / "cells_good.cells") == 1


def test_march_garbled_output_fails(tmp_path):
    lines = (CASES / "march_good.waves").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    waves = tmp_path / "garbled.waves"
    waves.write_text("\n".join(lines) + "\n")
    assert run("march", "--pattern", CASES / "march_good.pattern", "--waves", waves,
               "--cells", CASES / "cells_good.cells") == 1


def test_march_missing_output_fails(tmp_path):
    assert run("march", "--pattern", CASES / "march_good.pattern", "--waves", tmp_path / "none.waves",
               "--cells", CASES / "cells_good.cells") == 1


def test_march_with_fewer_edges_than_reads_fails(tmp_path):
    pattern = tmp_path / "long.pattern"
    pattern.write_text((CASES / "march_good.pattern").read_text() + "cycle 5 R 0 - 1111\n")
    assert run("march", "--pattern", pattern, "--waves", CASES / "march_good.waves",
               "--cells", CASES / "cells_good.cells") == 1


def test_march_missing_bit_vector_fails(tmp_path):
    lines = (CASES / "march_good.waves").read_text().splitlines()
    waves = tmp_path / "three.waves"
    waves.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    assert run("march", "--pattern", CASES / "march_good.pattern", "--waves", waves,
               "--cells", CASES / "cells_good.cells") == 1


def test_garbled_end_values_fail(tmp_path):
    cells = tmp_path / "bad.cells"
    cells.write_text((CASES / "cells_good.cells").read_text() + "cell_r0c0_q 1.2\n")
    assert run("march", "--pattern", CASES / "march_good.pattern", "--waves", CASES / "march_good.waves",
               "--cells", cells) == 1


# split

def split_waves(path, dl, dlb):
    rows = ["time clk sae dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3"]
    for step in range(0, 401):
        time = step * 0.1e-9
        phase = (time - 20e-9) % 10e-9 if time >= 20e-9 else -1.0
        clk = VDD if 0 <= phase < 5e-9 else 0.0
        sae = VDD if 1e-9 <= phase < 5e-9 else 0.0
        rows.append(" ".join(f"{value:.6e}" for value in [time, clk, sae] + [dl, dlb] * 4))
    path.write_text("\n".join(rows) + "\n")
    pattern = path.with_suffix(".pattern")
    pattern.write_text("set period 1e-8\nset first_edge 2e-8\nset bits 4\nset start_q 0\ncycle 0 R 0 - 1010\n")
    return pattern


def test_split_is_signed_against_the_data(tmp_path, capsys):
    waves = tmp_path / "split.waves"
    pattern = split_waves(waves, 1.20, 1.15)
    assert run("split", "--pattern", pattern, "--waves", waves) == 0
    values = sorted(figures(capsys)["split_mv"])
    # bits 1 and 3 expect 1 (dl high): +50 mV; bits 0 and 2 expect 0: the same split reads -50 mV
    assert values == pytest.approx([-50.0, -50.0, 50.0, 50.0], abs=0.01)


def test_split_slew_is_the_growth_before_sae(tmp_path, capsys):
    waves = tmp_path / "split.waves"
    pattern = split_waves(waves, 1.20, 1.15)
    rows = waves.read_text().splitlines()
    # dlb of every bit falls at 100 mV/ns from 1.20 V from 20 ns on, so the
    # split at SAE (about 21 ns, between the 0.1 ns samples) is near 100 mV,
    # growing at 100 mV/ns
    changed = [rows[0]]
    for line in rows[1:]:
        values = [float(value) for value in line.split()]
        level = 1.20 - max(0.0, values[0] - 20e-9) * 1e8
        values[4::2] = [level] * 4
        changed.append(" ".join(f"{value:.6e}" for value in values))
    waves.write_text("\n".join(changed) + "\n")
    assert run("split", "--pattern", pattern, "--waves", waves) == 0
    found = figures(capsys)
    assert sorted(found["split_mv"]) == pytest.approx([-100.0, -100.0, 100.0, 100.0], abs=6)
    assert sorted(found["split_slew_mv_ns"]) == pytest.approx([-100.0, -100.0, 100.0, 100.0], abs=0.5)


def test_split_wrong_way_is_negative(tmp_path, capsys):
    waves = tmp_path / "split.waves"
    pattern = split_waves(waves, 1.15, 1.20)
    pattern.write_text(pattern.read_text().replace("1010", "1111"))
    assert run("split", "--pattern", pattern, "--waves", waves) == 0
    assert max(figures(capsys)["split_mv"]) == pytest.approx(-50.0, abs=0.01)


def test_split_with_no_sae_fails(tmp_path):
    waves = tmp_path / "split.waves"
    pattern = split_waves(waves, 1.2, 1.15)
    text = waves.read_text().splitlines()
    header, rows = text[0], text[1:]
    rows = [" ".join(line.split()[:2] + ["0"] + line.split()[3:]) for line in rows]
    waves.write_text("\n".join([header] + rows) + "\n")
    assert run("split", "--pattern", pattern, "--waves", waves) == 1


# offset

def test_offset_of_a_known_flip(capsys):
    assert run("offset", f"{CASES / 'ramp_flip.waves'}:offset_fast_mv") == 0
    value = figures(capsys)["offset_fast_mv"][0]
    # the flip lies at 3.1 mV, on a ramp of 0.25 mV a pulse
    assert value == pytest.approx(3.1, abs=0.15)


def test_offset_ramp_that_never_flips_fails(capsys):
    assert run("offset", f"{CASES / 'ramp_never.waves'}:offset_fast_mv") == 1
    assert "offset_fast_mv" not in figures(capsys)


def test_offset_one_bad_ramp_voids_both(capsys):
    assert run("offset", f"{CASES / 'ramp_flip.waves'}:offset_fast_mv",
               f"{CASES / 'ramp_never.waves'}:offset_lp_mv") == 1
    assert figures(capsys) == {}


def test_offset_truncated_fails(tmp_path):
    lines = (CASES / "ramp_flip.waves").read_text().splitlines()
    waves = tmp_path / "cut.waves"
    waves.write_text("\n".join(lines[:3]) + "\n")
    assert run("offset", f"{waves}:offset_fast_mv") == 1


def test_offset_sign_follows_the_flip(tmp_path, capsys):
    lines = (CASES / "ramp_flip.waves").read_text().splitlines()
    flipped = [lines[0]]
    for line in lines[1:]:
        time, vin, sae, q = line.split()
        flipped.append(f"{time} {-float(vin):.9e} {sae} {VDD - float(q):.9e}")
    waves = tmp_path / "mirror.waves"
    waves.write_text("\n".join(flipped) + "\n")
    assert run("offset", f"{waves}:offset_lp_mv") == 0
    assert figures(capsys)["offset_lp_mv"][0] == pytest.approx(-3.1, abs=0.15)


def test_cells_in_the_middle_fail():
    assert run("cells", CASES / "cells_middle.cells") == 1
    assert run("cells", CASES / "cells_good.cells") == 0


def raised_cells(tmp_path, source, printed):
    """cells_good with every low node on a raised source."""
    lines = []
    for line in (CASES / "cells_good.cells").read_text().splitlines():
        name, _, value = line.partition("=")
        level = float(value)
        lines.append(f"{name.strip()} = {source if level < VDD / 2 else level:.6e}")
    if printed is not None:
        lines.append(f"array_source_v = {printed:.6e}")
    path = tmp_path / "raised.cells"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_cells_on_a_raised_source(tmp_path):
    assert run("cells", raised_cells(tmp_path, 0.3, 0.3)) == 0
    assert run("cells", raised_cells(tmp_path, 0.3, None)) == 1
    assert run("cells", raised_cells(tmp_path, 0.3, 0.0)) == 1


def test_cells_between_a_raised_source_and_vdd_fail(tmp_path):
    assert run("cells", raised_cells(tmp_path, 0.75, 0.3)) == 1


def test_source_above_half_vdd_fails(tmp_path):
    assert run("cells", raised_cells(tmp_path, 0.7, 0.7)) == 1


def test_no_supply_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert measure.main(["cells", str(CASES / "cells_good.cells")]) == 1


# tail settling

def settling_waves(tau, final=60e-6, start=100e-9, stop=900e-9):
    time = [k * 1e-9 for k in range(1001)]
    wave = [0.0 if moment < start else final * (1 - math.exp(-(moment - start) / tau))
            for moment in time]
    return {"time": time, "itail": wave}, start, stop


def test_settle_of_a_known_exponential():
    columns, start, stop = settling_waves(20e-9)
    moment, final = measure.settle_time(columns, "itail", start, stop)
    # 5 % is reached after ln(20) tau, 59.9 ns
    assert moment == pytest.approx(20e-9 * math.log(20), abs=1.5e-9)
    assert final == pytest.approx(60e-6, rel=1e-3)


def test_settle_scales_with_the_time_constant():
    slow, start, stop = settling_waves(40e-9)
    fast, start, stop = settling_waves(20e-9)
    ratio = measure.settle_time(slow, "itail", start, stop)[0] / measure.settle_time(fast, "itail", start, stop)[0]
    assert ratio == pytest.approx(2, rel=0.05)


def test_settle_of_a_dead_tail_fails():
    columns, start, stop = settling_waves(20e-9, final=0.0)
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.settle_time(columns, "itail", start, stop)


def test_settle_still_moving_fails():
    columns, start, stop = settling_waves(400e-9)
    with pytest.raises(measure.MeasureError, match="still moves"):
        measure.settle_time(columns, "itail", start, stop)


def test_settle_window_past_the_run_fails():
    columns, start, stop = settling_waves(20e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.settle_time(columns, "itail", start, 2e-6)


def test_settle_prints_every_window_of_every_vector(tmp_path, capsys):
    fast, start, stop = settling_waves(10e-9)
    slow, start, stop = settling_waves(40e-9)
    waves = tmp_path / "startup.waves"
    lines = [" time itail_fast itail_lp"]
    lines += [f" {moment:.6e} {a:.6e} {b:.6e}" for moment, a, b in zip(fast["time"], fast["itail"], slow["itail"])]
    waves.write_text("\n".join(lines) + "\n")
    measure.main(["settle", "--waves", str(waves), "--name", "itail_fast", "--name", "itail_lp", "ramp=100:900"])
    printed = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("settle_ns")]
    assert len(printed) == 2
    assert printed[1] == pytest.approx(4 * printed[0], rel=0.05)
