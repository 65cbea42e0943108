"""Layout rule script tests"""

import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("check_rules", ROOT / "scripts" / "layout" / "check_rules.py")
check_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_rules)


def write(tmp_path, *shapes):
    cell = gdstk.Cell("top")
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    return path


def tie(x):
    return [((1, 0), (x, 0, x + 0.78, 0.78)), ((14, 0), (x - 0.03, -0.03, x + 0.81, 0.81)), ((6, 0), (x + 0.14, 0.14, x + 0.3, 0.3))]


@pytest.mark.parametrize("gap, violations", [(0.22, 1), (0.25, 0)])
def test_metal2_beside_a_wide_line(tmp_path, gap, violations):
    wide = ((10, 0), (0, 0, 0.5, 5))
    neighbour = ((10, 0), (0.5 + gap, 1, 0.7 + gap, 3))
    assert check_rules.main([write(tmp_path, wide, neighbour)]) == (1 if violations else 0)


def test_metal2_short_run_beside_a_wide_line(tmp_path):
    wide = ((10, 0), (0, 0, 0.5, 5))
    neighbour = ((10, 0), (0.72, 1, 0.92, 1.8))
    assert check_rules.main([write(tmp_path, wide, neighbour)]) == 0


@pytest.mark.parametrize("gap, violations", [(0.5, 1), (0.7, 0)])
def test_metal1_beside_a_very_wide_line(tmp_path, gap, violations):
    wide = ((8, 0), (0, 0, 12, 12))
    neighbour = ((8, 0), (12 + gap, 0, 12.3 + gap, 11))
    assert check_rules.main([write(tmp_path, wide, neighbour)]) == (1 if violations else 0)


@pytest.mark.parametrize("distance, violations", [(25, 1), (15, 0)])
def test_nplus_reach_to_a_tie(tmp_path, distance, violations):
    nplus = ((1, 0), (0.78 + distance, 0, 0.78 + distance + 1, 1))
    assert check_rules.main([write(tmp_path, *tie(0), nplus)]) == (1 if violations else 0)


def test_nplus_inside_a_well_is_not_counted(tmp_path):
    nplus = ((1, 0), (40, 0, 41, 1))
    well = ((31, 0), (39, -1, 42, 2))
    assert check_rules.main([write(tmp_path, *tie(0), nplus, well)]) == 0


def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(Exception):
        check_rules.main([tmp_path / "missing.gds"])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a layout")
    with pytest.raises(Exception):
        check_rules.main([garbled])
