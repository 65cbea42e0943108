"""kudsa13 bench patterns"""

import argparse
import math
import random
import sys
from pathlib import Path

ROWS, COLUMNS, BITS = 16, 16, 4
SEED = 13
HOLD_NS = 0.3
SETUP_LIMIT_NS = 1.0
HOLD_LIMIT_NS = 0.2
EDGE_NS = 0.05
SPEED_CHANGE_NS = 1.0
BIAS_SETTLE_NS = 119.0

# Latch decisions: solver breakpoints across each read, in ns after the
# rising CLK edge in the macro benches and after SAE rises in the column
# benches, by SPEED level. Each window must hold every corner's latch clock
# edge and the 0.6 ns after it, schematic and drawn column alike. The drawn
# column's latch clock follows SAE by about 1.0 ns (fast) and 2.3 ns
# (low-power) at tt and some 1.6 times that at ss_cold, and the schematic's
# by 0.22 and 0.7 ns at ff_hot.
BREAK_WINDOWS_NS = {1: (1.0, 3.4), 0: (1.8, 6.8)}
SAE_BREAK_WINDOWS_NS = {1: (0.15, 2.4), 0: (0.6, 4.4)}
BREAK_PITCH_NS = 0.08
BREAK_STEP_MV = 1

RETENTION_NS = 1000.0
WAKE_NS = 200.0

INPUTS = ["rst_n", "ce", "we"] + [f"a{i}" for i in range(6)] + [f"d{i}" for i in range(4)] + ["speed", "stby"]


def window_corners(start, stop):
    """Corners BREAK_PITCH_NS apart from start to at least stop, alternating 0 and 1 and ending on 0."""
    intervals = math.ceil((stop - start) / BREAK_PITCH_NS - 1e-6)
    intervals += intervals % 2
    return [(start + step * BREAK_PITCH_NS, step % 2) for step in range(intervals + 1)]


def break_pairs(points):
    return [f"{time:.4f}n {f'{BREAK_STEP_MV}m' if level else '0'}" for time, level in points]


def address_of(row, select):
    return row * 4 + select


def preset_cells(seed=SEED):
    """Seeded contents of every cell before the run."""
    generator = random.Random(seed)
    return {(row, column): generator.randint(0, 1) for row in range(ROWS) for column in range(COLUMNS)}


def stored_word(cells, row, select):
    """The word that a row's cells hold at a column select."""
    return sum(cells[(row, bit * 4 + select)] << bit for bit in range(BITS))


def word(value):
    return format(value, f"0{BITS}b")


def ones(value):
    return bin(value).count("1")


def march_words(seed=SEED):
    """Data words whose consecutive reads switch two bits of Q and hold two.

    The reads run D0..D15 and then the inverse ~D0..~D15, so D15 to ~D0 must also
    switch exactly two bits. Every bit must rise, fall, hold high and hold low.
    """
    generator = random.Random(seed)
    mask = (1 << BITS) - 1
    for attempt in range(10000):
        start = generator.randrange(1 << BITS)
        words = [generator.randrange(1 << BITS)]
        if ones(start ^ words[0]) != 2:
            continue
        while len(words) < ROWS:
            choices = [value for value in range(1 << BITS) if ones(value ^ words[-1]) == 2]
            words.append(generator.choice(choices))
        if ones(words[-1] ^ (~words[0] & mask)) != 2:
            continue
        reads = [start] + words + [~value & mask for value in words]
        seen = {(bit, kind) for bit in range(BITS) for kind in ("rise", "fall", "high", "low")}
        for before, after in zip(reads, reads[1:]):
            for bit in range(BITS):
                old, new = before >> bit & 1, after >> bit & 1
                kind = {(0, 1): "rise", (1, 0): "fall", (1, 1): "high", (0, 0): "low"}[(old, new)]
                seen.discard((bit, kind))
        if not seen:
            return start, words
    raise RuntimeError("no data words found")


def march_cycles():
    """64 cycles: write 16 addresses, read them, write the inverse, read again."""
    start, words = march_words()
    mask = (1 << BITS) - 1
    cycles = []
    for phase in range(4):
        for row in range(ROWS):
            data = words[row] if phase < 2 else ~words[row] & mask
            address = address_of(row, row % 4)
            operation = "W" if phase % 2 == 0 else "R"
            cycles.append((operation, address, data))
    return start, cycles


def read_cycles(count, seed=SEED):
    """Reads of preset data in march order, each after a read of another row."""
    cells = preset_cells(seed)
    cycles = []
    for index in range(count):
        row = index % ROWS
        select = row % 4
        data = stored_word(cells, row, select)
        cycles.append(("R", address_of(row, select), data))
    return cycles


def window_cycles():
    """Eight writes and their reads, for inputs held only for setup and hold."""
    start, words = march_words()
    writes = [("W", address_of(row, row % 4), words[row]) for row in range(8)]
    reads = [("R", address_of(row, row % 4), words[row]) for row in range(8)]
    return start, writes + reads


def mode_cycles(seed=SEED):
    """Reads around a standby entry and exit and both SPEED changes."""
    cells = preset_cells(seed)
    reads = {}
    for row in range(4):
        select = row % 4
        data = stored_word(cells, row, select)
        reads[row] = ("R", address_of(row, select), data)
    idle = ("N", 0, 0)
    cycles = [reads[0]] + [idle] * 6 + [reads[1]] + [idle] * 4 + [reads[2]] + [idle] * 4 + [reads[3]]
    changes = [(1, "stby", 1), (3, "stby", 0), (8, "speed", 0), (13, "speed", 1)]
    return cycles, changes


def retention_words(seed=SEED):
    """Sixteen different words, with both values of every bit in each select group."""
    generator = random.Random(seed)
    values = list(range(1 << BITS))
    for attempt in range(1000):
        generator.shuffle(values)
        groups = [values[select::4] for select in range(4)]
        if all(len({value >> bit & 1 for value in group}) == 2 for group in groups for bit in range(BITS)):
            return list(values)
    raise RuntimeError("no retention words found")


def retention_cycles(seed=SEED):
    """Read the 16 preset words held through the standby at the start, write 16
    others, one idle cycle for the standby entry, read them back."""
    cells = preset_cells(seed)
    words = retention_words()
    preset = [("R", address_of(row, row % 4), stored_word(cells, row, row % 4)) for row in range(ROWS)]
    writes = [("W", address_of(row, row % 4), words[row]) for row in range(ROWS)]
    reads = [("R", address_of(row, row % 4), words[row]) for row in range(ROWS)]
    return preset + writes + [("N", 0, 0)] + reads, 2 * ROWS


def expected(cycles, start, seed=SEED):
    """Expected Q after each read, and every cell's contents at the end."""
    cells = preset_cells(seed)
    rows = []
    for index, (operation, address, data) in enumerate(cycles):
        row, select = address >> 2, address & 3
        if operation == "W":
            for bit in range(BITS):
                cells[(row, bit * 4 + select)] = data >> bit & 1
            rows.append((index, "W", address, word(data), "-"))
        elif operation == "R":
            stored = stored_word(cells, row, select)
            if stored != data:
                raise RuntimeError(f"read {index} expects {data}, cells hold {stored}")
            rows.append((index, "R", address, "-", word(stored)))
        else:
            rows.append((index, "N", 0, "-", "-"))
    return rows, cells


class Bench:
    def __init__(self, name, period_ns, speed, cycles, start_q=0, stby=0, stop_clock=False, tail_ns=0.0,
                 changes=(), window=False, standby=None, high_only=False, wake_ns=None):
        self.name = name
        self.wake = wake_ns
        self.standby = standby
        self.high_only = high_only
        self.changes = changes
        self.window = window
        self.period = period_ns
        self.speed = speed
        self.cycles = cycles
        self.start_q = start_q
        self.stby = stby
        self.stop_clock = stop_clock
        self.tail = tail_ns
        self.first_edge = 2 * period_ns if not stop_clock else 0.0
        if speed == 0 and not stop_clock:
            self.first_edge = max(self.first_edge, SPEED_CHANGE_NS + BIAS_SETTLE_NS)
        if wake_ns is not None:
            self.first_edge = max(self.first_edge, wake_ns + EDGE_NS + BIAS_SETTLE_NS)

    def pause(self):
        """Stopped-clock time added before the cycle after the standby's idle cycle."""
        if self.standby is None:
            return 0.0
        index, length = self.standby
        release = self.first_edge + (index + 0.5) * self.period + length + EDGE_NS
        return release + BIAS_SETTLE_NS - (self.first_edge + (index + 1) * self.period)

    def edge(self, index):
        """Rising clock edge of a cycle, later by the pause after a standby."""
        moment = self.first_edge + index * self.period
        if self.standby is not None and index > self.standby[0]:
            moment += self.pause()
        return moment

    def tstop(self):
        if self.stop_clock:
            return self.tail
        return self.edge(len(self.cycles)) + 0.5 * self.period + self.tail

    def levels(self):
        """Each input's level in each cycle; cycle -1 is reset."""
        table = []
        for operation, address, data in self.cycles:
            level = {"rst_n": 1, "ce": int(operation != "N"), "we": int(operation == "W"),
                     "speed": self.speed, "stby": self.stby}
            for bit in range(6):
                level[f"a{bit}"] = address >> bit & 1
            for bit in range(4):
                level[f"d{bit}"] = data >> bit & 1 if operation == "W" else 0
            table.append(level)
        return table

    def pwl(self, pin):
        """PWL points in ns and units of VDD; inputs move HOLD_NS after each rising edge."""
        idle = {name: 0 for name in INPUTS}
        idle.update(speed=self.speed, stby=self.stby, rst_n=0)
        points = [(0.0, idle[pin])]

        # Power up in fast mode and change SPEED once the supply is up, because
        # the operating point of the low-power bias loop does not converge in
        # the macro. The first access waits the bias settling time.
        if pin == "speed" and self.speed == 0 and not self.stop_clock:
            points = [(0.0, 1), (SPEED_CHANGE_NS, 1), (SPEED_CHANGE_NS + EDGE_NS, 0)]
        # Start in standby, so that the operating point holds the cells on the
        # footer's settled source, and leave it a wake length later.
        if pin == "stby" and self.wake is not None:
            points = [(0.0, 1), (self.wake, 1), (self.wake + EDGE_NS, 0)]
        release = self.first_edge - 0.75 * self.period if not self.stop_clock else 1.0
        if pin == "rst_n":
            points += [(release, 0), (release + EDGE_NS, 1)]
        levels = self.levels()
        if levels:
            first = levels[0][pin]
            if first != points[-1][1]:
                moment = release + self.period / 4
                points += [(moment, points[-1][1]), (moment + EDGE_NS, first)]
        # Change a mode pin at the falling edge of its cycle, the earliest moment
        # the rules allow after the access before it.
        for index, name, level in self.changes:
            if name == pin:
                moment = self.edge(index) + 0.5 * self.period
                points += [(moment, 1 - level), (moment + EDGE_NS, level)]

        # Raise STBY at the falling edge of the idle cycle and drop it a
        # standby length later, with the clock stopped low in between.
        if pin == "stby" and self.standby is not None:
            index, length = self.standby
            moment = self.edge(index) + 0.5 * self.period
            points += [(moment, 0), (moment + EDGE_NS, 1), (moment + length, 1), (moment + length + EDGE_NS, 0)]

        # Drive the opposite level from the stated hold until the stated setup
        # before each edge, so every command, address and data pin is valid
        # only for exactly the window that the datasheet asks for.
        windowed = self.window and pin not in ("rst_n", "speed", "stby")
        if windowed:
            for index in range(1, len(levels)):
                before, after = levels[index - 1][pin], levels[index][pin]
                leave = self.edge(index - 1) + HOLD_LIMIT_NS
                arrive = self.edge(index) - SETUP_LIMIT_NS
                points += [(leave, before), (leave + EDGE_NS, 1 - after),
                           (arrive, 1 - after), (arrive + EDGE_NS, after)]
        for index in range(1, len(levels)):
            before, after = levels[index - 1][pin], levels[index][pin]
            if before == after or windowed:
                continue
            moment = self.edge(index - 1) + HOLD_NS
            points += [(moment, before), (moment + EDGE_NS, after)]
        if levels and pin in ("ce", "we"):
            moment = self.edge(len(levels) - 1) + HOLD_NS
            if levels[-1][pin]:
                points += [(moment, 1), (moment + EDGE_NS, 0)]
        return points

    def speed_at(self, index):
        """SPEED level at the rising edge of a cycle."""
        level = self.speed
        for changed, name, after in sorted(self.changes):
            if name == "speed" and changed < index:
                level = after
        return level

    def breakpoints(self):
        """Breakpoint corners across the latch decision of every read."""
        points = [(0.0, 0)]
        for index, (operation, address, data) in enumerate(self.cycles):
            if operation != "R":
                continue
            start, stop = BREAK_WINDOWS_NS[self.speed_at(index)]
            edge = self.edge(index)
            if edge + start <= points[-1][0]:
                raise ValueError(f"{self.name}: latch windows overlap at cycle {index}")
            points += [(edge + time, level) for time, level in window_corners(start, stop)]
        return points

    def clock(self):
        if self.stop_clock:
            return [(0.0, 0), (self.tstop(), 0)]
        points = [(0.0, 0)]
        edges = len(self.cycles) + 1
        for index in range(edges):
            rise = self.edge(index)
            fall = rise + self.period / 2
            points += [(rise - EDGE_NS / 2, 0), (rise + EDGE_NS / 2, 1),
                       (fall - EDGE_NS / 2, 1), (fall + EDGE_NS / 2, 0)]
        return points

    def stimulus(self, cells):
        lines = [f"* {self.name} stimulus, generated by python/kudsa13/march.py; do not edit"]
        lines.append(f".param period_ns={self.period:g} tstop_ns={self.tstop():g}")

        lines.append("* pins through kit buffers, 50 ps edges at the buffer inputs")
        for pin in ["clk"] + INPUTS:
            points = self.clock() if pin == "clk" else self.pwl(pin)
            pairs = [f"{time:.4f}n {'{vdd}' if level else '0'}" for time, level in points]
            lines.append(f"v{pin}_src {pin}_src 0 pwl(")
            for index in range(0, len(pairs), 6):
                lines.append("+ " + " ".join(pairs[index:index + 6]))
            lines.append("+ )")
            cell = "sg13g2_buf_4" if pin == "clk" else "sg13g2_buf_1"
            lines.append(f"xbuf_{pin} {pin} {pin}_src vdrive 0 {cell}")

        # Add a dangling source whose corners are solver breakpoints. The step
        # then stays at or under the pitch across each latch decision and is free
        # elsewhere, without a step cap on the whole run.
        breaks = self.breakpoints()
        if len(breaks) > 1:
            lines.append("* breakpoints across each read's latch decision")
            pairs = break_pairs(breaks)
            lines.append("vbreak latch_breaks 0 pwl(")
            for index in range(0, len(pairs), 6):
                lines.append("+ " + " ".join(pairs[index:index + 6]))
            lines.append("+ )")

        # Preset only the high node of each cell in standby, so that the
        # operating point puts the low node on the footer's raised source.
        lines.append("* seeded cell contents")
        for (row, column), bit in sorted(cells.items()):
            levels = {"q": "{vdd}" if bit else "0", "qb": "0" if bit else "{vdd}"}
            presets = [f"v(xdut.xarray.xr{row}c{column}.{node})={level}" for node, level in levels.items()
                       if level != "0" or not self.high_only]
            lines.append(".ic " + " ".join(presets))

        # Q alone sets each output latch, since its other node is the NOR
        # of Q and the idle set input. A port is named alike in the schematic
        # and in the extracted column, whose inner nets are renamed.
        lines.append("* output latches")
        for bit in range(BITS):
            level = "{vdd}" if self.start_q >> bit & 1 else "0"
            lines.append(f".ic v(q{bit})={level}")
        return "\n".join(lines) + "\n"

    def pattern(self, rows, cells):
        lines = [f"# {self.name} pattern, generated by python/kudsa13/march.py; do not edit",
                 f"set period {self.period * 1e-9:.6g}",
                 f"set first_edge {self.first_edge * 1e-9:.6g}",
                 f"set bits {BITS}",
                 f"set start_q {self.start_q}"]
        if self.standby is not None:
            lines.append(f"set pause {self.pause() * 1e-9:.6g}")
        for index, operation, address, data, expect in rows:
            lines.append(f"cycle {index} {operation} {address} {data} {expect}")
        for (row, column), bit in sorted(cells.items()):
            lines.append(f"cell {row} {column} {bit}")
        return "\n".join(lines) + "\n"


def cell_ends():
    """Control lines that print every cell node's last value."""
    lines = ["* cell end values, generated by python/kudsa13/march.py; do not edit",
             "let last = length(time) - 1"]
    names = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            for node in ("q", "qb"):
                name = f"cell_r{row}c{column}_{node}"
                lines.append(f"let {name} = v(xdut.xarray.xr{row}c{column}.{node})[last]")
                names.append(name)
    for index in range(0, len(names), 16):
        redirect = ">" if index == 0 else ">>"
        lines.append(f"print {' '.join(names[index:index + 16])} {redirect} cells.txt")
    return "\n".join(lines) + "\n"


def column_breaks():
    """Breakpoint sources for the column benches, one for each mode, repeating every SAE period."""
    lines = ["* latch breakpoints of the column benches, generated by python/kudsa13/march.py; do not edit",
             "* The deck sets fast, period and sae_first, the first SAE rise. The source",
             "* of the other mode waits a second, past the end of any run."]
    for speed, name in ((1, "fast"), (0, "lp")):
        pairs = ["0 0"] + break_pairs(window_corners(*SAE_BREAK_WINDOWS_NS[speed])) + ["{period} 0"]
        delay = "sae_first : 1" if speed else "1 : sae_first"
        lines.append(f"vbreak_{name} latch_breaks_{name} 0 pwl(")
        for index in range(0, len(pairs), 6):
            lines.append("+ " + " ".join(pairs[index:index + 6]))
        lines.append(f"+ ) r=0 td={{fast > 0.5 ? {delay}}}")
    return "\n".join(lines) + "\n"


def cell_saves():
    """Control lines that save every cell node."""
    nodes = [f"v(xdut.xarray.xr{row}c{column}.{node})"
             for row in range(ROWS) for column in range(COLUMNS) for node in ("q", "qb")]
    lines = ["* cell nodes saved, generated by python/kudsa13/march.py; do not edit"]
    for index in range(0, len(nodes), 8):
        lines.append("save " + " ".join(nodes[index:index + 8]))
    return "\n".join(lines) + "\n"


def benches():
    start, cycles = march_cycles()
    mode = mode_cycles()
    window = window_cycles()
    retention, idle = retention_cycles()
    return [
        Bench("march_fast", 10.0, 1, cycles, start_q=start),
        Bench("march_lp", 40.0, 0, cycles, start_q=start),
        Bench("split", 10.0, 1, read_cycles(16), start_q=0),
        Bench("idd_read", 10.0, 1, read_cycles(10), start_q=0),
        Bench("idd_lp", 40.0, 0, read_cycles(6), start_q=0),
        Bench("standby", 0.0, 1, [], stby=1, stop_clock=True, tail_ns=300.0, high_only=True),
        Bench("mode_change", 40.0, 1, mode[0], start_q=0, changes=mode[1]),
        Bench("setup_hold", 10.0, 1, window[1], start_q=window[0], window=True),
        Bench("retention", 10.0, 1, retention, start_q=0, standby=(idle, RETENTION_NS), high_only=True,
              wake_ns=WAKE_NS),
    ]


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in (("cells.ends", cell_ends()), ("cells.saves", cell_saves()),
                       ("column_breaks.inc", column_breaks())):
        (folder / name).write_text(text)
        written.append(folder / name)
    for bench in benches():
        preset = preset_cells()
        rows, cells = expected(bench.cycles, bench.start_q)
        files = {f"{bench.name}.stim": bench.stimulus(preset)}
        if bench.cycles:
            files[f"{bench.name}.pattern"] = bench.pattern(rows, cells)
        for name, text in files.items():
            (folder / name).write_text(text)
            written.append(folder / name)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kudsa13.march")
    parser.add_argument("folder", nargs="?", default="benches/stim")
    arguments = parser.parse_args(argv)
    for path in write_all(arguments.folder):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
