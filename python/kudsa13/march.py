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
# benches, by SPEED level and supply. The latch clock comes later at a lower
# supply, so each supply of the corners has a window of its own, which holds
# the latch clock edge of both its corners, schematic and drawn column alike,
# from WINDOW_LEAD_NS before the earliest edge to WINDOW_TAIL_NS after the
# latest (LATCH_EDGES_NS). A run takes the window of the nearest of the three
# supplies, so a supply outside 1.08 to 1.32 V needs windows of its own.
SUPPLIES_V = (1.08, 1.20, 1.32)
WINDOW_LEAD_NS = 0.15
WINDOW_TAIL_NS = 0.7
BREAK_PITCH_NS = 0.08
BREAK_STEP_MV = 1

# Latch clock edges at VDD/2, earliest and latest over the four columns, the
# reads, both corners of the supply and both views, in ns after the rising
# CLK edge, by (SPEED, supply). The earliest is the schematic's, the latest
# the drawn column's: its wiring delays the latch clock by 0.5 to 1.9 ns. From
# copies of idd_read (fast) and idd_lp (low-power) that save each column's
# latch clock, run with `signoff sim` and `signoff sim --schematic` at every
# corner on the circuit of commit a8cb1a1:
#   fast       schematic  ss_cold 1.580-1.586  sf_hot 1.347-1.350  tt 1.064-1.068
#                         ff_hot 0.814-0.816   fs_cold 0.843-0.845
#              drawn      ss_cold 2.885-2.891  sf_hot 2.311-2.316  tt 1.841-1.849
#                         ff_hot 1.328-1.331   fs_cold 1.462-1.466
#   low-power  schematic  ss_cold 3.224-3.236  sf_hot 3.043-3.069  tt 2.366-2.388
#                         ff_hot 1.962-1.965   fs_cold 1.819-1.833
#              drawn      ss_cold 5.048-5.061  sf_hot 4.557-4.593  tt 3.565-3.585
#                         ff_hot 2.824-2.826   fs_cold 2.730-2.736
# The latch had decided (out and outb 0.8 VDD apart) 0.1 to 0.45 ns after
# its clock edge in every one of these reads.
LATCH_EDGES_NS = {
    (1, 1.08): (1.347, 2.891), (1, 1.20): (1.064, 1.849), (1, 1.32): (0.814, 1.466),
    (0, 1.08): (3.043, 5.061), (0, 1.20): (2.366, 3.585), (0, 1.32): (1.819, 2.826),
}

# The same after the start of the SAE source's edge in the column benches,
# whose SAE passes a kit buffer first: the drawn column's from the model
# bench's column block runs (CI run of commit a8cb1a1), the schematic's as the
# latch clock's delay after SAE in the macro runs above plus that buffer's
# delay in the block runs (0.09 ns at ff_hot to 0.16 ns at ss_cold):
#   fast       schematic  ss_cold 0.81  sf_hot 0.63  tt 0.52  ff_hot 0.37  fs_cold 0.43
#              drawn      ss_cold 1.91  sf_hot 1.45  tt 1.18  ff_hot 0.80  fs_cold 0.95
#   low-power  schematic  ss_cold 1.32  sf_hot 1.18-1.24  tt 0.93-0.97  ff_hot 0.79  fs_cold 0.74-0.76
#              drawn      ss_cold 2.93  sf_hot 2.59  tt 2.03  ff_hot 1.57  fs_cold 1.55
SAE_LATCH_EDGES_NS = {
    (1, 1.08): (0.625, 1.915), (1, 1.20): (0.514, 1.180), (1, 1.32): (0.367, 0.947),
    (0, 1.08): (1.184, 2.932), (0, 1.20): (0.930, 2.027), (0, 1.32): (0.737, 1.568),
}


def edge_window(edges, lead=None, tail=None):
    """Window from the lead before the earliest edge to the tail after the latest, on a 10 ps grid outward."""
    lead = WINDOW_LEAD_NS if lead is None else lead
    tail = WINDOW_TAIL_NS if tail is None else tail
    return (math.floor((min(edges) - lead) * 100 + 1e-6) / 100, math.ceil((max(edges) + tail) * 100 - 1e-6) / 100)


# In low-power mode the column benches' windows run on to 4.4 ns after SAE
# and start at 0.6 ns, or earlier where a latch clock edge needs it: ending
# them 0.7 ns after the latch clock moved three of six offset_lp samples at
# ff_hot by 0.15 mV (doc/failures.md, sign-off over its CPU budget, attempt
# 5), since the tail's stop and the output latch after each decision leave
# the collectors a state that the ramp's next decision sees.
SAE_LP_WINDOW_NS = (0.6, 4.4)

BREAK_WINDOWS_NS = {key: edge_window(edges) for key, edges in LATCH_EDGES_NS.items()}
SAE_BREAK_WINDOWS_NS = {key: edge_window(edges) for key, edges in SAE_LATCH_EDGES_NS.items()}
SAE_BREAK_WINDOWS_NS.update({key: (min(SAE_LP_WINDOW_NS[0], start), max(SAE_LP_WINDOW_NS[1], stop))
                             for key, (start, stop) in SAE_BREAK_WINDOWS_NS.items() if key[0] == 0})

# SAE edges at VDD/2 in the macro, in ns after the rising CLK edge, fast mode,
# from the same runs as LATCH_EDGES_NS. The split bench takes the data-line
# split where SAE crosses VDD/2, interpolated between the solver's points, so
# its breakpoints run SAE_EDGE_LEAD_NS either side of the SAE edges of a supply
# at SAE_EDGE_PITCH_NS. Without them the step there was near 80 ps, SAE crossed
# about 7 ps later and the split came out up to 2.7 mV larger (doc/failures.md).
#   schematic  ss_cold 0.929-0.931  sf_hot 0.851-0.854  tt 0.661-0.665  ff_hot 0.536-0.537  fs_cold 0.514-0.515
#   drawn      ss_cold 1.029-1.030  sf_hot 0.925-0.929  tt 0.729-0.735  ff_hot 0.585        fs_cold 0.571-0.573
SAE_EDGES_NS = {1.08: (0.851, 1.030), 1.20: (0.661, 0.735), 1.32: (0.514, 0.585)}
SAE_EDGE_LEAD_NS = 0.1
SAE_EDGE_PITCH_NS = 0.04
SAE_EDGE_WINDOWS_NS = {(1, supply): edge_window(edges, SAE_EDGE_LEAD_NS, SAE_EDGE_LEAD_NS)
                       for supply, edges in SAE_EDGES_NS.items()}

RETENTION_NS = 1000.0
WAKE_NS = 200.0

INPUTS = ["rst_n", "ce", "we"] + [f"a{i}" for i in range(6)] + [f"d{i}" for i in range(4)] + ["speed", "stby"]


def window_corners(start, stop, pitch=BREAK_PITCH_NS):
    """Corners pitch apart from start to at least stop, alternating 0 and 1 and ending on 0."""
    intervals = math.ceil((stop - start) / pitch - 1e-6)
    intervals += intervals % 2
    return [(start + step * pitch, step % 2) for step in range(intervals + 1)]


def nearest_supply(vdd):
    """The supply of SUPPLIES_V whose windows a run at vdd takes."""
    return min(SUPPLIES_V, key=lambda supply: abs(supply - vdd))


def supply_tag(supply):
    return f"{round(supply * 100):d}"


def supply_delay(supply, active):
    """Numparam expression: active within the band of vdd nearest to supply, else 1 s, past any run."""
    index = SUPPLIES_V.index(supply)
    low = (SUPPLIES_V[index - 1] + supply) / 2 if index > 0 else None
    high = (supply + SUPPLIES_V[index + 1]) / 2 if index + 1 < len(SUPPLIES_V) else None
    expression = active
    if high is not None:
        expression = f"(vdd < {high:.2f} ? {expression} : 1)"
    if low is not None:
        expression = f"(vdd < {low:.2f} ? 1 : {expression})"
    return expression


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
                 changes=(), window=False, standby=None, wake_ns=None, breaks="latch"):
        self.name = name
        self.breaks = breaks
        self.wake = wake_ns
        self.standby = standby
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

    def pitch(self):
        """Breakpoint pitch of this bench's windows, in ns."""
        return SAE_EDGE_PITCH_NS if self.breaks == "sae" else BREAK_PITCH_NS

    def break_window(self, index, supply):
        """Breakpoint window of read index at a supply, in ns after its rising CLK edge."""
        table = SAE_EDGE_WINDOWS_NS if self.breaks == "sae" else BREAK_WINDOWS_NS
        return table[(self.speed_at(index), supply)]

    def breakpoints(self, supply):
        """Breakpoint corners across every read at one supply: across the latch
        decision, or for a bench that reads no Q, across the SAE edge."""
        points = [(0.0, 0)]
        for index, (operation, address, data) in enumerate(self.cycles):
            if operation != "R":
                continue
            (start, stop), pitch = self.break_window(index, supply), self.pitch()
            edge = self.edge(index)
            if edge + start <= points[-1][0]:
                raise ValueError(f"{self.name}: latch windows overlap at cycle {index}")
            points += [(edge + time, level) for time, level in window_corners(start, stop, pitch)]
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

        # Add a dangling source for each supply whose corners are solver
        # breakpoints. The step then stays at or under the pitch across each
        # latch decision (or SAE edge) and is free elsewhere, without a step
        # cap on the whole run. The source of the run's supply starts at zero
        # and the others a second later, past the end of any run.
        event = "SAE edge" if self.breaks == "sae" else "latch decision"
        for supply in SUPPLIES_V:
            breaks = self.breakpoints(supply)
            if len(breaks) < 2:
                continue
            tag = supply_tag(supply)
            lines.append(f"* breakpoints across each read's {event} at {supply:.2f} V")
            pairs = break_pairs(breaks)
            lines.append(f"vbreak{tag} latch_breaks{tag} 0 pwl(")
            for index in range(0, len(pairs), 6):
                lines.append("+ " + " ".join(pairs[index:index + 6]))
            lines.append(f"+ ) td={{{supply_delay(supply, '0')}}}")

        # Preset only the high node of each cell: the cell's own inverter sets
        # the low node, on the footer's raised source in standby. Each preset
        # node also lengthens ngspice's operating point of the transient (with
        # both nodes preset it took about 50 s at tt, with one about 32 s, and
        # the same cell levels within 1e-11 V).
        lines.append("* seeded cell contents")
        for (row, column), bit in sorted(cells.items()):
            node = "q" if bit else "qb"
            lines.append(f".ic v(xdut.xarray.xr{row}c{column}.{node})={{vdd}}")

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
    """Breakpoint sources for the column benches, one for each mode and supply, repeating every SAE period."""
    lines = ["* latch breakpoints of the column benches, generated by python/kudsa13/march.py; do not edit",
             "* The deck sets fast, period and sae_first, the first SAE rise. The sources",
             "* of the other mode and of the other supplies wait a second, past the end of any run."]
    for speed, name in ((1, "fast"), (0, "lp")):
        for supply in SUPPLIES_V:
            window = window_corners(*SAE_BREAK_WINDOWS_NS[(speed, supply)])
            pairs = ["0 0"] + break_pairs(window) + ["{period} 0"]
            active = supply_delay(supply, "sae_first")
            delay = f"{active} : 1" if speed else f"1 : {active}"
            tag = supply_tag(supply)
            lines.append(f"vbreak_{name}{tag} latch_breaks_{name}{tag} 0 pwl(")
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
        # The split is taken as SAE rises, before the latch decides, and the
        # bench reads no Q: its breakpoints hold the step short across the SAE
        # edge instead, where the split is interpolated.
        Bench("split", 10.0, 1, read_cycles(16), start_q=0, breaks="sae"),
        Bench("idd_read", 10.0, 1, read_cycles(10), start_q=0),
        Bench("idd_lp", 40.0, 0, read_cycles(6), start_q=0),
        Bench("standby", 0.0, 1, [], stby=1, stop_clock=True, tail_ns=300.0),
        Bench("mode_change", 40.0, 1, mode[0], start_q=0, changes=mode[1]),
        Bench("setup_hold", 10.0, 1, window[1], start_q=window[0], window=True),
        Bench("retention", 10.0, 1, retention, start_q=0, standby=(idle, RETENTION_NS),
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
