"""Model parameter file reader"""

import pytest

from kudsa13.params import NAMES, ParamError, plusargs, read_params


def write(tmp_path, lines):
    path = tmp_path / "case.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def complete():
    return ["corner tt"] + [f"{name} 1.5" for name in NAMES if name != "corner"]


def test_reads_every_name_and_skips_comments(tmp_path):
    values = read_params(write(tmp_path, ["# placeholder", ""] + complete() + ["  # trailing note"]))
    assert values["corner"] == "tt"
    assert values["t_wl_ns"] == 1.5
    assert len(values) == len(NAMES)
    assert "+t_wl_ns=1.5" in plusargs(values)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "missing"),
    (lambda lines: lines + ["t_wl_fast_ns 0.3"], "unknown"),
    (lambda lines: lines + ["t_wl_ns 0.3"], "twice"),
    (lambda lines: [line.replace("vdd_v 1.5", "vdd_v 1.2V") for line in lines], "not a number"),
    (lambda lines: [line.replace("vdd_v 1.5", "vdd_v nan") for line in lines], "not finite"),
    (lambda lines: [line.replace("c_dl_ff 1.5", "c_dl_ff 60 fF") for line in lines], "expected"),
    (lambda lines: [line.replace("corner tt", "corner 25") for line in lines], "word"),
])
def test_rejects_bad_files(tmp_path, change, message):
    with pytest.raises(ParamError, match=message):
        read_params(write(tmp_path, change(complete())))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamError, match="cannot read"):
        read_params(tmp_path / "none.params")
