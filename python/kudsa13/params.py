"""kudsa13 model: its sources and parameter files"""

import math
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# controller RTL, model and the kit's zero-delay cell models
MODEL_SOURCES = [ROOT / "rtl/kudsa13_ctrl.sv", ROOT / "rtl/sae_chain.sv", ROOT / "model/kudsa13_model.sv",
                 KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]

NAMES = ("corner", "vdd_v", "t_wl_ns", "t_sae_fast_ns", "t_sae_lp_ns", "i_cell_ua", "i_cell_sigma_pct", "c_dl_ff",
         "gain_fast", "gain_lp", "sigma_fast_mv", "sigma_lp_mv", "t_sq_fast_ns", "t_sq_lp_ns",
         "tau_fast_ns", "tau_lp_ns")


class ParamError(Exception):
    pass


def read_params(path):
    """Return {name: value} from a 'name value' file; the corner stays a word."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParamError(f"{path}: cannot read ({error.strerror})")

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ParamError(f"{path}:{number}: expected 'name value', got {line[:60]!r}")
        name, value = fields
        if name not in NAMES:
            raise ParamError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise ParamError(f"{path}:{number}: {name} given twice")
        if name == "corner":
            if not value.isidentifier():
                raise ParamError(f"{path}:{number}: corner must be a word, got {value!r}")
            values[name] = value
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise ParamError(f"{path}:{number}: {name} is not a number: {value!r}")
        if not math.isfinite(values[name]):
            raise ParamError(f"{path}:{number}: {name} is not finite: {value!r}")

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParamError(f"{path}: missing {', '.join(missing)}")
    return values


def plusargs(values):
    """The model reads its parameters as +name=value."""
    return [f"+{name}={value}" for name, value in values.items()]
