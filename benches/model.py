#!/usr/bin/env python3
"""Model bench"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from kudsa13 import march, measure  # noqa: E402
from kudsa13.measure import MeasureError  # noqa: E402

SIGMA_TABLE = ROOT / "benches" / "model_sigmas.txt"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
SOLVER = ".option klu abstol=1e-10 vntol=1e-5 itl4=100"
BAD_LOG = ["error", "timestep too small", "transient op started", "nan"]

# cell current block: 64 cells of one read current each
CELL_COUNT = 64

# column block: bit-line splits of its reads in mV, the first only sets Q
SPLITS_MV = [40, -40, 40, -10, 10]
FIRST_READ_NS = 20.0

# known current into the line for its capacitance
LINE_CURRENT_UA = 20.0
LINE_WINDOW_MV = (10.0, 60.0)

# the transistor read: row 0 then row 12 at select 0, whose words are inverse
READS = [(0, 0), (12, 0)]
READ_PERIOD_NS = 10.0

# pins that the controller drives into the four columns
COLUMN_PINS = ["sae", "pre_b", "sel0", "sel1", "sel2", "sel3", "din", "wden"]


class BenchError(Exception):
    pass


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    settings = {name[8:].lower(): os.environ[name] for name in names}
    settings["vdd"] = float(settings["vdd"])
    settings["dir"] = Path(settings["dir"])
    settings["seed"] = os.environ.get("SIGNOFF_SEED", "")
    settings["pdk"] = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return settings


# ngspice runs

class Simulator:
    def __init__(self, settings):
        self.settings = settings
        self.folder = settings["dir"]
        self.cpu = {}
        self.write_init()

    def write_init(self):
        # Load the kit's compact models, as signoff does for its own decks
        osdi = self.settings["pdk"] / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {osdi / name}" for name in OSDI]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def preamble(self, title, extra=()):
        lines = [title,
                 f".include {self.settings['header']}",
                 f".include {self.settings['netlist']}",
                 f".include {self.settings['pdk'] / STDCELL}"]
        lines += [f".include {ROOT / path}" for path in extra]
        lines.append(SOLVER)
        return lines

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        self.cpu[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        output = log.read_text(errors="replace")
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
        for line in output.splitlines():
            lowered = line.lower()
            for word in BAD_LOG:
                if re.search(rf"\b{word}\b", lowered):
                    raise BenchError(f"{name}: '{line.strip()[:80]}' in {log}")
        progress(f"{name} ran in {self.cpu[name]:.1f} s of CPU")

    def waves(self, name, need, tstop=None):
        return measure.read_waves(self.folder / f"{name}.waves", need, tstop)


def control(saves, vectors, name, tstop, step="0.5n", lets=()):
    lines = [".control", "set wr_vecnames", "set wr_singlescale"]
    lines += [f"save {' '.join(saves[index:index + 8])}" for index in range(0, len(saves), 8)]
    lines += [f"tran {step} {tstop}"] + [f"let {vector} = {expression}" for vector, expression in lets]
    lines += [f"wrdata {name}.waves {' '.join(vectors)}", ".endc", ".end"]
    return lines


def cell_presets(prefix, columns=None, rows=None):
    cells = march.preset_cells()
    lines = []
    for (row, column), bit in sorted(cells.items()):
        if columns is not None and column not in columns or rows is not None and row not in rows:
            continue
        high, low = ("{vdd}", "0") if bit else ("0", "{vdd}")
        lines.append(f".ic v({prefix}xr{row}c{column}.q)={high} v({prefix}xr{row}c{column}.qb)={low}")
    return lines


def array_ports(bit_lines, word_lines):
    pairs = " ".join(f"{bit_lines(k)[0]} {bit_lines(k)[1]}" for k in range(march.COLUMNS))
    lines = " ".join(word_lines(row) for row in range(march.ROWS))
    return f"{pairs} {lines}"


def array_slice(nets):
    """spice/array.sp with only the cells and wires on the given nets, as subcircuit array_slice."""
    lines = []
    for line in (ROOT / "spice/array.sp").read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+")):
            lines.append(line)
        elif fields[0].lower() == ".subckt":
            lines.append(line.replace(" array ", " array_slice ", 1))
        elif fields[0].lower() == ".ends":
            lines.append(".ends array_slice")
        elif set(fields[1:-1]) & set(nets):
            lines.append(line)
    return lines


def first_crossing(time, wave, level, direction, start=None, stop=None, what="wave"):
    found = measure.crossings(time, wave, level, direction, start, stop)
    if not found:
        raise BenchError(f"{what} never crosses {level:.3f} V")
    return found[0]


# block runs

def cell_current(simulator, vdd):
    """Read current of 64 cells, word line and both bit lines at VDD."""
    lines = simulator.preamble("kudsa13 model bench, cell read current")
    lines += ["vdd vdd 0 {vdd}", "vwl wl 0 {vdd}"]
    saves, vectors = [], []
    for index in range(CELL_COUNT):
        lines += [f"vbl{index} vdd bl{index} 0", f"xcell{index} bl{index} vdd wl vdd 0 0 bitcell",
                  f".ic v(xcell{index}.q)=0 v(xcell{index}.qb)={{vdd}}"]
        saves += [f"i(vbl{index})", f"v(xcell{index}.q)"]
        vectors += [f"icell{index}", f"qcell{index}"]
    lets = [(f"icell{index}", f"i(vbl{index})") for index in range(CELL_COUNT)]
    lets += [(f"qcell{index}", f"v(xcell{index}.q)") for index in range(CELL_COUNT)]
    lines += control(saves, vectors, "cell", "2n", lets=lets)
    simulator.run("cell", "\n".join(lines) + "\n")

    columns = simulator.waves("cell", vectors, 2e-9)
    currents = []
    for index in range(CELL_COUNT):
        if columns[f"qcell{index}"][-1] > 0.3 * vdd:
            raise BenchError(f"cell {index} flipped during its read, q at {columns[f'qcell{index}'][-1]:.3f} V")
        currents.append(columns[f"icell{index}"][-1] * 1e6)
    if min(currents) <= 0:
        raise BenchError("a cell draws no read current")
    mean = sum(currents) / len(currents)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in currents) / (len(currents) - 1))
    return mean, 100 * sigma / mean


def line_capacitance(simulator, vdd):
    """Bit line with its 16 cells, mux, data line and pair bases, from a known current's slope."""
    lines = simulator.preamble("kudsa13 model bench, read line capacitance")
    lines += array_slice(["bl0", "blb0"])
    lines += ["vdd vdd 0 {vdd}", "vlow low 0 0", "vhigh high 0 {vdd}",
              "vpre pre_b 0 pwl(0 0 1n 0 1.05n {vdd})",
              f"iread bl0 0 pwl(0 0 1.5n 0 1.55n {LINE_CURRENT_UA}u)"]
    ports = array_ports(lambda k: (f"bl{k}", f"blb{k}") if k < 4 else ("vdd", "vdd"), lambda row: "low")
    lines.append(f"xarray {ports} vdd 0 0 array_slice")
    lines.append("xbias high low bias vdd 0 tail_bias")
    lines.append("xcol bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre_b high low low low low low low high bias q vdd 0 "
                 "sense_column")
    lines += cell_presets("xarray.", [0]) + [".ic v(q)=0"]
    lines += control(["v(xcol.dl)", "v(xcol.dlb)"], ["v(xcol.dl)", "v(xcol.dlb)"], "line", "5n")
    simulator.run("line", "\n".join(lines) + "\n")

    columns = simulator.waves("line", ["dl", "dlb"], 5e-9)
    time = columns["time"]
    start = measure.value_at(time, columns["dl"], 1.5e-9)
    if abs(start - vdd) > 0.1:
        raise BenchError(f"data line precharged to {start:.3f} V, not VDD")
    low, high = LINE_WINDOW_MV
    first = first_crossing(time, columns["dl"], start - low * 1e-3, -1, 1.5e-9, what="data line")
    second = first_crossing(time, columns["dl"], start - high * 1e-3, -1, first, what="data line")
    return LINE_CURRENT_UA * 1e-6 * (second - first) / ((high - low) * 1e-3) * 1e15


def gate_loads(netlist):
    """A subcircuit with the gates and wiring that each controller output sees in one column."""
    text = Path(netlist).read_text().splitlines()
    inside, devices, wires = False, [], {pin: 0.0 for pin in COLUMN_PINS}
    for line in text:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "sense_column"
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            if fields[2] in COLUMN_PINS:
                size = [field for field in fields[6:] if field.startswith(("w=", "l=", "ng="))]
                devices.append((fields[2], fields[5], size))
        elif fields[0][0] in "Cc" and len(fields) >= 4:
            for pin in COLUMN_PINS:
                if pin in (fields[1], fields[2]) and fields[1] != fields[2]:
                    wires[pin] += float(fields[3])
    if not any(pin == "sae" for pin, kind, size in devices):
        raise BenchError(f"no gate on sae in the sense column of {netlist}")

    lines = [f".subckt column_load {' '.join(COLUMN_PINS)} vdd vss"]
    for index, (pin, kind, size) in enumerate(devices):
        rail = "vss" if kind.endswith("nmos") else "vdd"
        lines.append(f"xg{index} {rail} {pin} {rail} {rail} {kind} {' '.join(size)}")
    for pin, value in wires.items():
        if value > 0:
            lines.append(f"cw_{pin} {pin} vss {value:.4g}")
    lines.append(".ends column_load")
    return lines


def pin_source(name, points):
    pairs = " ".join(f"{time:.4f}n {'{vdd}' if level else '0'}" for time, level in points)
    cell = "sg13g2_buf_4" if name == "clk" else "sg13g2_buf_1"
    return [f"v{name}_src {name}_src 0 pwl({pairs})", f"xbuf_{name} {name} {name}_src vdrive 0 {cell}"]


def controller_timing(simulator, vdd, speed, loads):
    """CLK to the word line and to SAE, controller with decoder, array and column loads."""
    mode = "fast" if speed else "lp"
    period = 10.0 if speed else 40.0
    edge, release = 4.0, 1.0
    tstop = edge + min(period / 2, 8.0)
    row, select = READS[-1]
    address = march.address_of(row, select)
    lines = simulator.preamble(f"kudsa13 model bench, controller timing, {mode} mode",
                               ["build/ctrl/kudsa13_ctrl_routed.sp"])
    lines += array_slice([f"wl{row}"])
    lines += ["vdd vdd 0 {vdd}", "vdrive vdrive 0 {vdd}"]
    # Hold every pin but the reset and the clock, and read the last row of the transistor read
    levels = {"ce": 1, "we": 0, "speed": speed, "stby": 0}
    levels.update({f"a{bit}": address >> bit & 1 for bit in range(6)})
    levels.update({f"d{bit}": 0 for bit in range(4)})
    for pin, level in levels.items():
        lines += pin_source(pin, [(0, level)])
    lines += pin_source("rst_n", [(0, 0), (release, 0), (release + 0.05, 1)])
    lines += pin_source("clk", [(0, 0), (edge - 0.025, 0), (edge + 0.025, 1),
                                (edge + period / 2 - 0.025, 1), (edge + period / 2 + 0.025, 0)])

    outputs = ("row0 row1 row2 row3 col0 col1 col2 col3 wlen pre_b wden din0 din1 din2 din3 sae")
    lines.append("xctrl clk rst_n ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 speed stby " + outputs + " vdd 0 kudsa13_ctrl")
    lines.append("xdecoder row0 row1 row2 row3 wlen " + " ".join(f"wl{k}" for k in range(16)) + " vdd 0 row_decoder")
    ports = array_ports(lambda k: ("vdd", "vdd"), lambda k: f"wl{k}")
    lines.append(f"xarray {ports} vdd 0 0 array_slice")

    # Load each output with the pins of four columns. The top level's own wire
    # estimates are left to the transistor read, which model_agreement compares.
    lines += loads
    for column in range(4):
        lines.append(f"xload{column} sae pre_b col0 col1 col2 col3 din{column} wden vdd 0 column_load")
    lines += cell_presets("xarray.", rows=[row])
    lines += control(["v(clk)", f"v(wl{row})", "v(sae)"], ["v(clk)", f"v(wl{row})", "v(sae)"],
                     f"timing_{mode}", f"{tstop}n")
    simulator.run(f"timing_{mode}", "\n".join(lines) + "\n")

    columns = simulator.waves(f"timing_{mode}", ["clk", f"wl{row}", "sae"], tstop * 1e-9)
    time = columns["time"]
    clock = first_crossing(time, columns["clk"], vdd / 2, +1, what="CLK")
    word = first_crossing(time, columns[f"wl{row}"], vdd / 2, +1, clock, what=f"word line {row}")
    sense = first_crossing(time, columns["sae"], vdd / 2, +1, clock, what="SAE")
    for name in (f"wl{row}", "sae"):
        if measure.crossings(time, columns[name], vdd / 2, +1, stop=clock):
            raise BenchError(f"{name} rises before the clock edge in {mode} mode")
    return (word - clock) * 1e9, (sense - clock) * 1e9


def column_reads(simulator, vdd, speed):
    """SAE to Q and the pair's gain of the sense column, 40 mV and 10 mV on its bit lines."""
    mode = "fast" if speed else "lp"
    period = 10.0 if speed else 40.0
    first = FIRST_READ_NS
    tstop = first + len(SPLITS_MV) * period
    lines = simulator.preamble(f"kudsa13 model bench, sense column, {mode} mode")
    lines += ["vdd vdd 0 {vdd}", f"vspeed speed 0 {'{vdd}' if speed else 0}", "vlow low 0 0", "vhigh high 0 {vdd}"]

    # Change the bit lines 1 ns into each precharge, so every read starts from its own split
    bl_drop, blb_drop = [(0, 0.0)], [(0, 0.0)]
    for index, split in enumerate(SPLITS_MV):
        moment = first + index * period - period / 2 + 1.0
        bl_drop += [(moment, bl_drop[-1][1]), (moment + 0.05, max(-split, 0))]
        blb_drop += [(moment, blb_drop[-1][1]), (moment + 0.05, max(split, 0))]
    for name, points in (("bl", bl_drop), ("blb", blb_drop)):
        pairs = " ".join(f"{time:.4f}n {{vdd-{drop * 1e-3:.4f}}}" for time, drop in points)
        lines.append(f"v{name}0 {name}0_in 0 pwl({pairs})")
        lines.append(f"r{name}0 {name}0_in {name}0 2k")
        lines.append(f"c{name}0 {name}0 0 40f")
    lines += [f"r{name}{k} vdd {name}{k} 2k" for k in (1, 2, 3) for name in ("bl", "blb")]

    # Release precharge and raise SAE as the macro does from its clock edge
    pre, sae = [(0, 0)], [(0, 0)]
    for index in range(len(SPLITS_MV)):
        start = first + index * period
        pre += [(start + 0.3, 0), (start + 0.35, 1), (start + period / 2 + 0.5, 1), (start + period / 2 + 0.55, 0)]
        sae += [(start + 1.0, 0), (start + 1.05, 1), (start + period / 2, 1), (start + period / 2 + 0.05, 0)]
    for name, points in (("pre", pre), ("sae", sae)):
        pairs = " ".join(f"{time:.4f}n {'{vdd}' if level else '0'}" for time, level in points)
        lines.append(f"v{name} {name}_in 0 pwl({pairs})")
    lines += ["xprebuf pre_b pre_in vdd 0 sg13g2_buf_1", "xsaebuf sae sae_in vdd 0 sg13g2_buf_1"]
    lines.append("xbias speed low bias vdd 0 tail_bias")

    # Break the solver's step across each latch decision
    window = march.window_corners(*march.SAE_BREAK_WINDOWS_NS[(speed, march.nearest_supply(vdd))])
    corners = [(0.0, 0)]
    for index in range(len(SPLITS_MV)):
        rise = first + index * period + 1.0
        corners += [(rise + time, level) for time, level in window]
    pairs = march.break_pairs(corners)
    lines.append("vbreak latch_breaks 0 pwl(")
    lines += ["+ " + " ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)] + ["+ )"]
    lines.append("xcol bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre_b high low low low low low sae speed bias q vdd 0 "
                 "sense_column")
    lines += ["xload qff qffn 0 q vdd vdd 0 sg13g2_dfrbp_1", "cq q 0 10f", ".ic v(q)=0"]
    saves = ["v(sae)", "v(q)", "v(xcol.dl)", "v(xcol.dlb)", "v(xcol.xsense_ca)", "v(xcol.xsense_cb)",
             "v(xcol.xsense_clk)"]
    lines += control(saves, saves, f"column_{mode}", f"{tstop}n")
    simulator.run(f"column_{mode}", "\n".join(lines) + "\n")

    columns = simulator.waves(f"column_{mode}", ["sae", "q", "dl", "dlb", "xsense_ca", "xsense_cb", "xsense_clk"],
                              tstop * 1e-9)
    time = columns["time"]
    results = []
    for index, split in enumerate(SPLITS_MV):
        start = (first + index * period) * 1e-9
        stop = start + period * 1e-9
        rise = first_crossing(time, columns["sae"], vdd / 2, +1, start, stop, what=f"SAE of read {index}")
        fall = first_crossing(time, columns["sae"], vdd / 2, -1, rise, stop, what=f"SAE of read {index}")
        data = measure.value_at(time, columns["dl"], rise) - measure.value_at(time, columns["dlb"], rise)
        if (data > 0) != (split > 0):
            raise BenchError(f"read {index}: data lines split {data * 1e3:.1f} mV against {split} mV on the bit lines")
        level = measure.value_at(time, columns["q"], stop - 0.5e-9) > vdd / 2
        if level != (split > 0):
            raise BenchError(f"read {index} in {mode} mode: Q reads {int(level)} for a split of {split} mV")
        moved = measure.crossings(time, columns["q"], vdd / 2, 0, rise, stop)
        if index > 0 and not moved:
            raise BenchError(f"read {index} in {mode} mode: Q never switches")
        # The tail stops once the latch decides, so the gain is taken as the latch fires
        settled = first_crossing(time, columns["xsense_clk"], vdd / 2, +1, rise, fall, what=f"latch clock of read {index}")
        collector = (measure.value_at(time, columns["xsense_ca"], settled)
                     - measure.value_at(time, columns["xsense_cb"], settled))
        sensed = measure.value_at(time, columns["dl"], settled) - measure.value_at(time, columns["dlb"], settled)
        results.append({"split": abs(data), "sae_q": (moved[-1] - rise) * 1e9 if moved else None,
                        "collector": collector, "input": sensed})

    # Take the slower direction at each split; the first read only sets Q
    strong = [results[1], results[2]]
    weak = [results[3], results[4]]
    t_strong = max(read["sae_q"] for read in strong)
    t_weak = max(read["sae_q"] for read in weak)
    split_strong = min(read["split"] for read in strong)
    split_weak = min(read["split"] for read in weak)
    tau = (t_weak - t_strong) / math.log(split_strong / split_weak)
    t_40 = t_strong + tau * math.log(split_strong / 0.040)
    gain = -(weak[1]["collector"] - weak[0]["collector"]) / (weak[1]["input"] - weak[0]["input"])
    if gain <= 0:
        raise BenchError(f"the pair's gain in {mode} mode comes out at {gain:.3f}")
    return {"t_sq": t_40, "tau": tau, "gain": gain, "split_strong_mv": split_strong * 1e3,
            "split_weak_mv": split_weak * 1e3}


# the transistor read

def macro_deck(simulator):
    """benches/macro_dut.inc without the files that define cells signoff's netlist supplies."""
    supplied = set(re.findall(r"^\.subckt\s+(\S+)", Path(simulator.settings["netlist"]).read_text(), re.M | re.I))
    lines = []
    for line in (ROOT / "benches/macro_dut.inc").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            path = ROOT / fields[1]
            defined = set(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I))
            if defined and defined <= supplied:
                lines.append(f"* {fields[1]} comes from signoff's netlist")
                continue
            line = f".include {path}"
        lines.append(line)
    return lines


def transistor_read(simulator, vdd):
    """Two fast reads of the macro; the second reads the inverse word of another row."""
    cells = march.preset_cells()
    cycles = []
    for row, select in READS:
        data = sum(cells[(row, bit * 4 + select)] << bit for bit in range(march.BITS))
        cycles.append(("R", march.address_of(row, select), data))
    start_q = ~cycles[0][2] & 0xF
    if cycles[0][2] ^ cycles[1][2] != 0xF:
        raise BenchError("the two reads do not hold inverse words")
    bench = march.Bench("model_read", READ_PERIOD_NS, 1, cycles, start_q=start_q)
    bench.first_edge = READ_PERIOD_NS
    tstop = bench.first_edge + len(cycles) * READ_PERIOD_NS + 0.5
    rows, ends = march.expected(cycles, start_q)
    (simulator.folder / "read.pattern").write_text(bench.pattern(rows, ends))

    lines = ["kudsa13 model bench, fast read of the macro", f".include {simulator.settings['header']}",
             f".include {simulator.settings['netlist']}",
             f".include {simulator.settings['pdk'] / STDCELL}"]
    lines += macro_deck(simulator)
    lines += bench.stimulus(march.preset_cells()).splitlines()
    lines.append(SOLVER)
    word_lines = sorted({f"v(xdut.wl{row})" for row, select in READS})
    saves = ["v(clk)", "v(xdut.sae)"] + word_lines + [f"v(q{bit})" for bit in range(march.BITS)]
    lines_saved = [f"v(xdut.xcol{bit}.{line})" for bit in range(march.BITS) for line in ("dl", "dlb")]
    lets = [(f"{line}{bit}", f"v(xdut.xcol{bit}.{line})") for bit in range(march.BITS) for line in ("dl", "dlb")]
    lines += control(saves + lines_saved, saves + [name for name, expression in lets], "read", f"{tstop:g}n",
                     lets=lets)
    simulator.run("read", "\n".join(lines) + "\n")

    settings, pattern, expected_cells = measure.read_pattern(simulator.folder / "read.pattern", vdd)
    need = ["clk", "sae"] + [f"{name}{bit}" for bit in range(march.BITS) for name in ("q", "dl", "dlb")]
    columns = simulator.waves("read", need, tstop * 1e-9)
    errors, checked, access, paths, edges = measure.march_errors(columns, settings, pattern)
    if checked < len(cycles) * march.BITS:
        raise BenchError(f"{checked} bits checked of {len(cycles) * march.BITS} read")
    if errors:
        for index, bit, reason in errors:
            progress(f"read {index}, bit {bit}: {reason}")
        raise BenchError(f"{len(errors)} wrong bits in the transistor read")
    last = len(cycles) - 1
    times = [moment for moment, index, bit in paths if index == last]
    if len(times) != march.BITS:
        raise BenchError(f"{len(times)} of {march.BITS} Q bits switch in the last read")
    splits = [value for value, index, bit, slew in measure.split_values(columns, settings, pattern) if index == last]
    return max(times) * 1e9, min(splits) * 1e3


# parameters and the model

def sigma_row(corner):
    """Typed sigmas of this corner from the committed table."""
    for line in SIGMA_TABLE.read_text().splitlines():
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if len(fields) != 4:
            raise BenchError(f"{SIGMA_TABLE}: cannot read '{line.strip()}'")
        if fields[0] == corner:
            try:
                return [float(field) for field in fields[1:]]
            except ValueError:
                raise BenchError(f"{SIGMA_TABLE}: not a number in '{line.strip()}'")
    raise BenchError(f"{SIGMA_TABLE}: no row for corner {corner}")


def write_params(path, settings, values):
    lines = [f"# generated by benches/model.py (make model-params) from its block runs at {settings['corner']}; "
             "do not edit",
             "# sigma_fast_mv, sigma_lp_mv and i_cell_sigma_pct are typed in benches/model_sigmas.txt",
             f"corner {settings['corner']}"]
    lines += [f"{name} {value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(settings, params):
    """Fast-mode access and smallest split of the nominal model."""
    script = ROOT / "model" / "run_model.py"
    workdir = settings["dir"] / "model"
    workdir.mkdir(exist_ok=True)
    command = [sys.executable, str(script), "--params", str(params), "--nominal", "--workdir", str(workdir)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (settings["dir"] / "model.log").write_text(result.stdout + result.stderr)
    progress(f"model ran in {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f} s of CPU")
    if result.returncode != 0:
        raise BenchError(f"model/run_model.py exited with {result.returncode}: {result.stderr.strip()[-300:]}")
    values = []
    for name in ("model_access_fast_ns", "model_split_min_fast_mv"):
        found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M)
        if len(found) != 1:
            raise BenchError(f"model/run_model.py printed {name} {len(found)} times")
        value = float(found[0])
        if not value > 0 or math.isinf(value):
            raise BenchError(f"{name} = {found[0]} from the model is not positive")
        values.append(value)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/model.py")
    parser.add_argument("--write-params", metavar="FILE", help="also write the parameter file to FILE")
    parser.add_argument("--cells-only", action="store_true", help="only the cell current block, for its spread")
    arguments = parser.parse_args(argv)

    settings = environment()
    vdd = settings["vdd"]
    simulator = Simulator(settings)
    figures = {}

    # Measure the cell current alone, and its spread when signoff draws mismatch
    if arguments.cells_only:
        i_cell, cell_spread = cell_current(simulator, vdd)
        print(f"cell_read_current_ua = {i_cell:.4f}")
        if settings["seed"]:
            print(f"cell_current_sigma_pct = {cell_spread:.4f}")
        return 0

    # Measure each block of the model at this corner
    progress(f"block runs at {settings['corner']}, {vdd} V")
    i_cell, cell_spread = cell_current(simulator, vdd)
    figures["cell_read_current_ua"] = i_cell
    c_line = line_capacitance(simulator, vdd)
    figures["read_line_capacitance_ff"] = c_line
    loads = gate_loads(settings["netlist"])
    t_wl, t_sae_fast = controller_timing(simulator, vdd, 1, loads)
    t_wl_lp, t_sae_lp = controller_timing(simulator, vdd, 0, loads)
    figures["clk_to_word_line_ns"] = t_wl
    figures["clk_to_word_line_lp_ns"] = t_wl_lp
    figures["clk_to_sae_fast_ns"] = t_sae_fast
    figures["clk_to_sae_lp_ns"] = t_sae_lp
    column = {}
    for speed, mode in ((1, "fast"), (0, "lp")):
        column[mode] = column_reads(simulator, vdd, speed)
        figures[f"pair_gain_{mode}"] = column[mode]["gain"]
        figures[f"sae_to_q_40mv_{mode}_ns"] = column[mode]["t_sq"]
        figures[f"sae_to_q_tau_{mode}_ns"] = column[mode]["tau"]
        figures[f"column_split_weak_{mode}_mv"] = column[mode]["split_weak_mv"]
    sigma_fast, sigma_lp, sigma_cell = sigma_row(settings["corner"])

    # Take the cell spread from the block run when signoff draws mismatch
    if settings["seed"]:
        sigma_cell = cell_spread
    figures["offset_sigma_fast_mv"] = sigma_fast
    figures["offset_sigma_lp_mv"] = sigma_lp
    figures["cell_current_sigma_pct"] = sigma_cell

    # Write the parameter file of the model
    params = {"vdd_v": vdd, "t_wl_ns": t_wl, "t_sae_fast_ns": t_sae_fast, "t_sae_lp_ns": t_sae_lp,
              "i_cell_ua": i_cell, "i_cell_sigma_pct": sigma_cell, "c_dl_ff": c_line,
              "gain_fast": column["fast"]["gain"], "gain_lp": column["lp"]["gain"],
              "sigma_fast_mv": sigma_fast, "sigma_lp_mv": sigma_lp,
              "t_sq_fast_ns": column["fast"]["t_sq"], "t_sq_lp_ns": column["lp"]["t_sq"],
              "tau_fast_ns": column["fast"]["tau"], "tau_lp_ns": column["lp"]["tau"]}
    path = settings["dir"] / "model.params"
    write_params(path, settings, params)
    if arguments.write_params:
        shutil.copyfile(path, arguments.write_params)
    progress(f"wrote {path}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", flush=True)

    # Read once on transistors, then run the model
    progress("transistor read")
    transistor, split = transistor_read(simulator, vdd)
    print(f"transistor_access_ns = {transistor:.4f}", flush=True)
    print(f"transistor_split_at_sae_mv = {split:.3f}", flush=True)
    progress("model")
    model, model_split = run_model(settings, path)
    print(f"model_access_ns = {model:.4f}")
    print(f"model_split_at_sae_mv = {model_split:.3f}")
    print(f"access_error_pct = {100 * abs(model - transistor) / transistor:.3f}")
    progress("ngspice CPU " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in simulator.cpu.items()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
