"""kudsa13 measurements"""

import argparse
import bisect
import math
import os
import sys


class MeasureError(Exception):
    pass


# ngspice output

def plain(name):
    """v(xdut.wl3) -> wl3; let-vectors keep their names."""
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1].split(".")[-1]
    return name


def read_waves(path, need=(), tstop=None):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = [plain(name) for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: no header with time first")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}")
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: nan or inf")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    for index in range(1, len(time)):
        if time[index] < time[index - 1]:
            raise MeasureError(f"{path}: time runs backwards at row {index + 2}")
    for name in need:
        if name not in columns:
            raise MeasureError(f"{path}: no vector {name}")
    if tstop is not None and time[-1] < tstop * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {time[-1]:.4g} s, expected {tstop:.4g} s (truncated)")
    return columns


def read_prints(path):
    """Read 'name = value' lines that ngspice's print wrote."""
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line")
        try:
            values[name.strip().lower()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {value.strip()[:40]}")
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


# crossings

def crossings(time, wave, level, direction=0, start=None, stop=None):
    """Linearly interpolated times where wave crosses level; direction +1 rising, -1 falling."""
    found = []
    first = 1
    if start is not None:
        first = max(1, bisect.bisect_left(time, start))
    last = len(time)
    if stop is not None:
        last = min(len(time), bisect.bisect_right(time, stop) + 1)
    for index in range(first, last):
        before, after = wave[index - 1] - level, wave[index] - level
        if before == after or (before < 0) == (after < 0):
            continue
        rising = after > before
        if direction > 0 and not rising or direction < 0 and rising:
            continue
        moment = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
        if start is not None and moment < start:
            continue
        if stop is not None and moment >= stop:
            continue
        found.append(moment)
    return found


def value_at(time, wave, moment):
    """Linear interpolation of wave at moment."""
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"value at {moment:.4g} s is outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return wave[low]
    return wave[low] + (wave[high] - wave[low]) * (moment - time[low]) / span


def worst(values, pick):
    """The worst of values: 'max' for a delay, 'min' for a margin."""
    if not values:
        raise MeasureError("nothing to pick the worst of")
    return max(values) if pick == "max" else min(values)


# pattern

def read_pattern(path, vdd):
    """Cycles, timing and expected cell contents written by kudsa13.march."""
    settings, cycles, cells = {"vdd": vdd}, [], {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    for number, line in enumerate(lines, start=1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        try:
            if fields[0] == "set":
                settings[fields[1]] = float(fields[2])
            elif fields[0] == "cycle":
                index, operation, address = int(fields[1]), fields[2], int(fields[3])
                data, expect = fields[4], fields[5]
                if operation not in ("R", "W", "N"):
                    raise ValueError(operation)
                cycles.append((index, operation, address, data, expect))
            elif fields[0] == "cell":
                cells[(int(fields[1]), int(fields[2]))] = int(fields[3])
            else:
                raise ValueError(fields[0])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: cannot read '{line.strip()[:60]}'")
    for key in ("period", "first_edge", "bits", "start_q"):
        if key not in settings:
            raise MeasureError(f"{path}: no 'set {key}'")
    if not cycles:
        raise MeasureError(f"{path}: no cycles")
    return settings, cycles, cells


def run_end(settings, cycles):
    """End of the run from the pattern, with any stopped-clock pause."""
    return settings["first_edge"] + (len(cycles) + 0.5) * settings["period"] + settings.get("pause", 0.0)


# checks

def check_cells(values, vdd, expected=None):
    """Cell nodes at the end: none between 10 and 90 % of the cells' supply, contents as expected.

    In standby the footer raises the cells' source, and a bench that prints it
    as array_source_v has the window taken between that level and VDD.
    """
    source = values.get("array_source_v", 0.0)
    if not 0 <= source < vdd / 2:
        raise MeasureError(f"array source at {source:.3f} V, outside 0 to VDD/2")
    span = vdd - source
    low, high, middle = source + 0.1 * span, source + 0.9 * span, source + 0.5 * span
    errors, count = [], 0
    for name, value in sorted(values.items()):
        if not name.startswith("cell_"):
            continue
        count += 1
        if low < value < high:
            raise MeasureError(f"cell node {name} ends at {value:.3f} V, between 10 and 90 % of the cells' supply")
    if count == 0:
        raise MeasureError("no cell nodes in the end values")
    if expected:
        for (row, column), bit in sorted(expected.items()):
            name = f"cell_r{row}c{column}_q"
            if name not in values:
                raise MeasureError(f"no end value for {name}")
            if (values[name] > middle) != bool(bit):
                errors.append((row, column))
    return count, errors


def march_errors(columns, settings, cycles):
    """Bit errors, bits checked and access times of every read."""
    period, first = settings["period"], settings["first_edge"]
    bits, vdd = int(settings["bits"]), settings["vdd"]
    time = columns["time"]
    clock = columns["clk"]
    start_q = int(settings["start_q"])
    edges = crossings(time, clock, vdd / 2, +1, start=first - period / 4)
    reads = [cycle for cycle in cycles if cycle[1] == "R"]
    last_read = max(cycle[0] for cycle in reads) if reads else -1
    if len(edges) < last_read + 2:
        raise MeasureError(f"{len(edges)} rising clock edges, the pattern needs {last_read + 2}")

    errors, checked, access, paths = [], 0, [], []
    held = [bool(start_q >> bit & 1) for bit in range(bits)]
    for index, operation, address, data, expect in cycles:
        if operation != "R":
            continue
        start, stop = edges[index], edges[index + 1]
        for bit in range(bits):
            wave = columns[f"q{bit}"]
            want = expect[bits - 1 - bit] == "1"
            before = held[bit]
            checked += 1
            moved = crossings(time, wave, vdd / 2, 0, start=start, stop=stop)
            at_end = value_at(time, wave, stop - 0.02 * period) > vdd / 2
            if at_end != want:
                errors.append((index, bit, "wrong value at the end of the read"))
                continue
            if before == want:
                if moved:
                    errors.append((index, bit, "a holding bit crossed VDD/2"))
                continue
            if not moved:
                errors.append((index, bit, "a switching bit never crossed VDD/2"))
                continue
            access.append(moved[-1] - start)
            paths.append((moved[-1] - start, index, bit))
        held = [expect[bits - 1 - bit] == "1" for bit in range(bits)]
    return errors, checked, access, paths, edges


def path_times(columns, edges, index, vdd):
    """wlen, word line, SAE and Q times of one read, from its clock edge."""
    start, stop = edges[index], edges[index + 1]
    time = columns["time"]
    lines = [key for key in columns if key.startswith("wl") and key[2:].isdigit()]
    if not lines:
        raise MeasureError("no word-line vectors for the path times")
    times = {}
    for label in ("wlen", "wl", "sae"):
        if label == "wl":
            found = sorted(moment for key in lines
                           for moment in crossings(time, columns[key], vdd / 2, +1, start, stop))
        elif label in columns:
            found = crossings(time, columns[label], vdd / 2, +1, start, stop)
        else:
            raise MeasureError(f"no vector {label} for the path times")
        if not found:
            raise MeasureError(f"{label} does not rise in cycle {index}")
        times[label] = found[0] - start
    return times


SLEW_WINDOW = 0.2e-9


def split_values(columns, settings, cycles):
    """Data-line split at SAE rising on every read, signed against the expected
    data, and its slew: the split's growth per second over SLEW_WINDOW before SAE,
    interpolated between the solver's points."""
    period, first = settings["period"], settings["first_edge"]
    bits, vdd = int(settings["bits"]), settings["vdd"]
    time = columns["time"]
    edges = crossings(time, columns["clk"], vdd / 2, +1, start=first - period / 4)
    splits = []
    for index, operation, address, data, expect in cycles:
        if operation != "R":
            continue
        if index + 1 >= len(edges):
            raise MeasureError(f"no clock edge for read {index}")
        sae = crossings(time, columns["sae"], vdd / 2, +1, edges[index], edges[index + 1])
        if not sae:
            raise MeasureError(f"SAE does not rise in read {index}")
        for bit in range(bits):
            def difference(moment):
                return (value_at(time, columns[f"dl{bit}"], moment)
                        - value_at(time, columns[f"dlb{bit}"], moment))
            sign = 1 if expect[bits - 1 - bit] == "1" else -1
            # how fast the split still grows at SAE, over the SLEW_WINDOW before it
            slew = (difference(sae[0]) - difference(sae[0] - SLEW_WINDOW)) / SLEW_WINDOW
            splits.append((sign * difference(sae[0]), index, bit, sign * slew))
    if not splits:
        raise MeasureError("no reads in the pattern")
    return splits


def ramp_offset(columns, vdd):
    """Offset from a slow input ramp clocked by SAE: the input where the decision flips."""
    time = columns["time"]
    input_name = "vin"
    for name in (input_name, "sae", "q"):
        if name not in columns:
            raise MeasureError(f"no vector {name}")
    rises = crossings(time, columns["sae"], vdd / 2, +1)
    if len(rises) < 3:
        raise MeasureError(f"{len(rises)} SAE pulses, too few for a ramp")
    decisions = []
    for index, moment in enumerate(rises):
        end = rises[index + 1] if index + 1 < len(rises) else time[-1]
        level = value_at(time, columns["q"], moment + 0.9 * (end - moment))
        decisions.append((value_at(time, columns[input_name], moment), level > vdd / 2))
    flips = [index for index in range(1, len(decisions))
             if decisions[index][1] != decisions[index - 1][1]]
    if not flips:
        raise MeasureError("the ramp never flips the decision")
    if len(flips) > 1:
        raise MeasureError(f"the decision flips {len(flips)} times on one ramp")
    index = flips[0]
    below, above = decisions[index - 1][0], decisions[index][0]
    ramp_rises = decisions[-1][0] > decisions[0][0]
    ends_high = decisions[-1][1]
    if ramp_rises != ends_high:
        raise MeasureError("the decision flips the wrong way on the ramp")
    return (below + above) / 2


def settle_time(columns, name, start, stop, band=0.05):
    """Time from start until the wave stays within band of its value at stop."""
    time = columns["time"]
    if name not in columns:
        raise MeasureError(f"no vector {name}")
    if stop > time[-1] * (1 + 1e-9) or start < time[0]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    stop = min(stop, time[-1])
    tail = [value_at(time, columns[name], stop - (stop - start) * k / 100) for k in range(10)]
    final = sum(tail) / len(tail)
    if abs(final) < 1e-9:
        raise MeasureError(f"{name} is zero at {stop:.4g} s, nothing to settle to")
    if max(abs(value - final) for value in tail) > band / 5 * abs(final):
        raise MeasureError(f"{name} still moves at the end of the window ending {stop:.4g} s")
    outside = start
    for index, moment in enumerate(time):
        if moment < start or moment > stop:
            continue
        if abs(columns[name][index] - final) > band * abs(final):
            outside = moment
    return outside - start, final


# commands

def supply(arguments):
    """VDD of the run: --vdd, else the corner's SIGNOFF_VDD."""
    if arguments.vdd is not None:
        return arguments.vdd
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("no --vdd and no SIGNOFF_VDD")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text}")


def command_march(arguments):
    settings, cycles, cells = read_pattern(arguments.pattern, supply(arguments))
    tstop = run_end(settings, cycles)
    bits = int(settings["bits"])
    need = ["clk"] + [f"q{bit}" for bit in range(bits)]
    columns = read_waves(arguments.waves, need, tstop)
    end_values = read_prints(arguments.cells)
    count, cell_errors = check_cells(end_values, settings["vdd"], cells)
    errors, checked, access, paths, edges = march_errors(columns, settings, cycles)
    reads = sum(1 for cycle in cycles if cycle[1] == "R") * bits
    if checked < reads:
        raise MeasureError(f"{checked} bits checked of {reads} read")
    for index, bit, reason in errors:
        print(f"read in cycle {index}, bit {bit}: {reason}", file=sys.stderr)
    for row, column in cell_errors:
        print(f"cell row {row} column {column} holds the wrong value at the end", file=sys.stderr)
    print(f"bits_checked = {checked + len(cells)}")
    print(f"bit_errors = {len(errors) + len(cell_errors)}")
    if access:
        slowest = max(paths)
        print(f"access_ns = {slowest[0] * 1e9:.4f}")
        if arguments.path:
            for label, moment in path_times(columns, edges, slowest[1], settings["vdd"]).items():
                print(f"t_{label}_ns = {moment * 1e9:.4f}")
            print(f"t_q_ns = {slowest[0] * 1e9:.4f}")
    return 0


def command_split(arguments):
    settings, cycles, cells = read_pattern(arguments.pattern, supply(arguments))
    bits = int(settings["bits"])
    need = ["clk", "sae"] + [f"dl{bit}" for bit in range(bits)] + [f"dlb{bit}" for bit in range(bits)]
    tstop = run_end(settings, cycles)
    columns = read_waves(arguments.waves, need, tstop)
    if arguments.cells:
        check_cells(read_prints(arguments.cells), settings["vdd"])
    splits = split_values(columns, settings, cycles)
    for value, index, bit, slew in splits:
        print(f"split_mv = {value * 1e3:.3f}")
        print(f"split_slew_mv_ns = {slew * 1e-6:.3f}")
    return 0


def command_offset(arguments):
    vdd = supply(arguments)
    results = []
    for ramp in arguments.ramps:
        path, colon, name = ramp.rpartition(":")
        if not colon or not path or not name:
            raise MeasureError(f"'{ramp}' is not FILE:NAME")
        results.append((name, ramp_offset(read_waves(path), vdd)))
    for name, offset in results:
        print(f"{name} = {offset * 1e3:.4f}")
    return 0


def command_cells(arguments):
    count, errors = check_cells(read_prints(arguments.cells), supply(arguments))
    print(f"cell nodes checked: {count}", file=sys.stderr)
    return 0


def command_reads(arguments):
    """A current bench: every read returns its data, or the current is void."""
    settings, cycles, cells = read_pattern(arguments.pattern, supply(arguments))
    bits = int(settings["bits"])
    tstop = run_end(settings, cycles)
    columns = read_waves(arguments.waves, ["clk"] + [f"q{bit}" for bit in range(bits)], tstop)
    check_cells(read_prints(arguments.cells), settings["vdd"])
    errors, checked, access, paths, edges = march_errors(columns, settings, cycles)
    if errors:
        for index, bit, reason in errors:
            print(f"read in cycle {index}, bit {bit}: {reason}", file=sys.stderr)
        raise MeasureError(f"{len(errors)} wrong reads in a current bench")
    print(f"reads correct: {checked} bits", file=sys.stderr)
    return 0


def command_settle(arguments):
    columns = read_waves(arguments.waves, arguments.name)
    results = []
    for window in arguments.windows:
        label, equals, span = window.partition("=")
        start, colon, stop = span.partition(":")
        try:
            start, stop = float(start) * 1e-9, float(stop) * 1e-9
        except ValueError:
            raise MeasureError(f"'{window}' is not LABEL=START_NS:STOP_NS")
        if not equals or not colon or stop <= start:
            raise MeasureError(f"'{window}' is not LABEL=START_NS:STOP_NS")
        for name in arguments.name:
            results.append((f"{name} {label}", *settle_time(columns, name, start, stop)))
    for label, moment, final in results:
        print(f"{label}: settles to {final:.4g} in {moment * 1e9:.2f} ns", file=sys.stderr)
        print(f"settle_ns = {moment * 1e9:.3f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kudsa13.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    march = commands.add_parser("march")
    march.add_argument("--pattern", required=True)
    march.add_argument("--waves", required=True)
    march.add_argument("--cells", required=True)
    march.add_argument("--path", action="store_true")
    march.set_defaults(run=command_march)

    split = commands.add_parser("split")
    split.add_argument("--pattern", required=True)
    split.add_argument("--waves", required=True)
    split.add_argument("--cells")
    split.set_defaults(run=command_split)

    offset = commands.add_parser("offset")
    offset.add_argument("ramps", nargs="+", help="FILE:NAME, one a ramp")
    offset.set_defaults(run=command_offset)

    cells = commands.add_parser("cells")
    cells.add_argument("cells")
    cells.set_defaults(run=command_cells)

    reads = commands.add_parser("reads")
    reads.add_argument("--pattern", required=True)
    reads.add_argument("--waves", required=True)
    reads.add_argument("--cells", required=True)
    reads.set_defaults(run=command_reads)

    settle = commands.add_parser("settle")
    settle.add_argument("--waves", required=True)
    settle.add_argument("--name", required=True, action="append", help="a vector to settle, once for each")
    settle.add_argument("windows", nargs="+", help="LABEL=START_NS:STOP_NS")
    settle.set_defaults(run=command_settle, vdd=None)

    for command in (march, split, offset, cells, reads):
        command.add_argument("--vdd", type=float)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except MeasureError as error:
        print(f"kudsa13.measure: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
