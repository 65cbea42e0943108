# Sense column layout

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[2]
SPICE = ROOT / "spice"
LEAVES = ["sense_column", "precharge", "column_mux", "write_driver", "sense_amp", "output_latch"]
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# layers
ACTIV, GATPOLY, CONT, PSD, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, NWELL = 1, 5, 6, 14, 8, 19, 10, 29, 30, 49, 50, 31
PIN, TEXT = 2, 25

# placement grid
ROW_GAP = 0.6
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.2
STRAP_WIDTH = 0.2
PAD = 0.32
TIE_REACH = 12.0

# pair layout: dummies at both ends, taps at the ends and the centre
PAIR_ROWS = [["dummy", "a", "b", "b", "a", "dummy"], ["dummy", "b", "a", "a", "b", "dummy"]]
PAIR_PITCH = 7.2
PAIR_ROW_PITCH = 7.5
PAIR_TAP_AFTER = {-1, 2, 5}

# Line offsets from the unit centres. The sides swap places in the second row,
# so that each side has one line next to the units' substrate ring.
PAIR_LINES = [{"a:c": 1.8, "b:c": 2.4, "a:e": 0.0, "a:b": -1.9, "b:b": -3.1},
              {"a:c": 2.4, "b:c": 1.8, "a:e": 0.0, "a:b": -3.1, "b:b": -1.9}]
PAIR_EXITS = {"a:c": (1, 1.5), "b:c": (1, 2.1), "a:e": (1, 2.7), "a:b": (4, -1.5), "b:b": (4, -2.1)}

# Stages along the column, each a list of sections that share both rows. A
# section is a block, or the part of a block from the named device on. The
# tail enable gates follow the latch, so that out and outb stay short and en
# takes the long run back to the tail (out and outb 20 fF each against 31 fF
# with the gates beside the tail).
STAGES = [["xmux"],
          ["pair", "xpre0", "xpre1", "xpre2", "xpre3", "xpredl", "xwrite"],
          ["xsense_xrla"],
          ["xsense_xmen", "xsense_xmk", "xsense_xmi1"],
          ["xsense_xmd1"],
          ["xsense_xml0", "xsense_xmn1"],
          ["xout", "xout_xmn1"]]
BLOCKS = ["xpre0", "xpre1", "xpre2", "xpre3", "xpredl", "xmux", "xwrite", "xsense", "xout"]
MARKERS = {"xsense_xrla", "xsense_xmen", "xsense_xmn1", "xsense_xmk", "xsense_xmi1", "xsense_xmd1", "xsense_xml0",
           "xout_xmn1"}

# Matched devices in the order drawn, a finger at a time; a leading ~ mirrors
# the tile, so that each group is mirror-symmetric about its centre. The two
# fingers of the latch's clocked tail take the centre of the latch group.
MATCHED = [["xsense_xrsa", "xsense_xrla", "~xsense_xrlb", "~xsense_xrsb"],
           ["xsense_xmsa", "xsense_xmsa", "~xsense_xmsb", "~xsense_xmsb"],
           ["xsense_xml3", "xsense_xml1", "xsense_xml2", "xsense_xml0", "~xsense_xml0", "~xsense_xml2", "~xsense_xml1",
            "~xsense_xml4"],
           ["xsense_xmr3", "xsense_xmr1", "xsense_xml5", "~xsense_xml6", "~xsense_xmr2", "~xsense_xmr4"]]

# Nets on the tracks nearest the lower row, in this order: the tail bias
# first, then each differential pair between neighbours that are alike or
# static, so that both sides of a pair couple alike. An empty name keeps a
# track free along the whole channel. The data lines have a supply track
# between them, because a full-swing read on one dragged the other 0.34 V
# down through 21 fF, below the pair's input range (doc/failures.md). SAE
# takes the outermost track, because packed beyond the collectors' free track
# it coupled 3.3 fF into cb and nothing into ca.
TRACK_GROUPS = [["bias", "", "dl", "vss", "dlb", "", "vdd", "xsense_pa", "outb", "xsense_clk", "out", "xsense_pb",
                 "speed", "xsense_ca", "xsense_cb", "", "pre_b", "", "sae"]]


def rect(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer, datatype=datatype))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+\d.e]+)([a-z]*)", text.lower())
    return float(match[1]) * scale.get(match[2][:1], 1)


# Netlist

def read_subcircuits():
    circuits = {}
    for leaf in LEAVES:
        text = (SPICE / f"{leaf}.sp").read_text()
        text = re.sub(r"\n\+", " ", text)
        current = None
        for line in text.splitlines():
            words = line.split("*")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = circuits[words[1]] = {"ports": words[2:], "elements": []}
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current is not None and not words[0].startswith("."):
                plain = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current["elements"].append((words[0].lower(), plain[:-1], plain[-1], params))
    return circuits


def flatten(circuits, name, nets, prefix, devices, skipped):
    for element, nodes, model, params in circuits[name]["elements"]:
        mapped = [nets.get(node, f"{prefix}{node}") for node in nodes]
        if model in circuits:
            inner = dict(zip(circuits[model]["ports"], mapped))
            flatten(circuits, model, inner, f"{prefix}{element}_", devices, skipped)
        elif element[0] == "x":
            devices.append({"name": f"{prefix}{element}", "nets": mapped, "model": model, "params": params})
        else:
            skipped.append(f"{prefix}{element}")


def devices_of_column():
    circuits = read_subcircuits()
    ports = circuits["sense_column"]["ports"]
    devices, skipped = [], []
    flatten(circuits, "sense_column", {port: port for port in ports}, "", devices, skipped)
    return ports, devices, skipped


# Kit cells

def variant_name(kind, params):
    text = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    return re.sub(r"[^A-Za-z0-9_]", "p", f"{kind}_{text}")


def make_pcells(variants, folder):
    request = folder / "pcells.json"
    target = folder / "pcells.gds"
    wanted = sorted([name, kind, params] for name, (kind, params) in variants.items())
    if target.exists() and request.exists() and json.loads(request.read_text()) == wanted:
        print(f"kit cells: {len(wanted)} variants unchanged")
    else:
        request.write_text(json.dumps(wanted, indent=1))
        python = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or "python3"
        subprocess.run([python, str(Path(__file__).with_name("pcells.py")), str(request), str(target)], check=True)
    library = gdstk.read_gds(str(target))
    return {cell.name: cell for cell in library.cells}


def kit_npn():
    library = gdstk.read_gds(str(KIT_GDS))
    return next(cell for cell in library.cells if cell.name == "npn13G2")


def metal1_boxes(cell):
    boxes = []
    for polygon in cell.get_polygons(layer=METAL1, datatype=0):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(set(boxes))


def layer_box(cell, layer, datatype=0):
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes), max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


# Tiles: local frame with the channel above y = 0

class Tile:
    def __init__(self, name, left, right):
        self.cell = gdstk.Cell(name)
        self.left, self.right = left, right
        self.pins = []
        self.depth = 0.0

    def pin(self, role, x, y):
        self.pins.append((role, x, y))

    def via1(self, x, y):
        square(self.cell, METAL1, x, y, PAD)
        square(self.cell, VIA1, x, y, 0.19)
        rect(self.cell, METAL2, x - STRAP_WIDTH / 2, y - PAD / 2, x + STRAP_WIDTH / 2, y + PAD / 2)


def mos_tile(name, device_cell, tap_cell):
    strips = metal1_boxes(device_cell)
    gates = sorted({tuple(round(value, 3) for value in (*polygon.bounding_box()[0], *polygon.bounding_box()[1]))
                    for polygon in device_cell.get_polygons(layer=GATPOLY, datatype=0)})
    diffusion = layer_box(device_cell, ACTIV)
    height = diffusion[3] - diffusion[1]
    width = diffusion[2] - diffusion[0]
    tile = Tile(name, -0.85, width + 0.4)
    origin = -ROW_GAP - diffusion[3]
    tile.cell.add(gdstk.Reference(device_cell, (0, origin)))
    top = -ROW_GAP

    # pad each source and drain strip
    for index, (x0, _, x1, _) in enumerate(strips):
        x = (x0 + x1) / 2
        tile.via1(x, top - PAD / 2)
        tile.pin("sd"[index % 2], x, top - PAD / 2)

    # join the gate fingers on one bar
    bottom = top - height
    bar = bottom - 0.25 - PAD
    contact_x = -0.5
    for gate in gates:
        rect(tile.cell, GATPOLY, gate[0], bar, gate[2], bottom)
    rect(tile.cell, GATPOLY, contact_x - PAD / 2, bar, gates[-1][2], bar + PAD)
    square(tile.cell, CONT, contact_x, bar + PAD / 2, 0.16)
    tile.via1(contact_x, bar + PAD / 2)
    tile.pin("g", contact_x, bar + PAD / 2)
    tile.depth = -(bar - 0.31)

    # tie a long gate behind its bar
    if width > TIE_REACH:
        box = layer_box(tap_cell, ACTIV)
        metal = layer_box(tap_cell, METAL1)
        tx, ty = width / 2 - box[2] / 2, bar - 0.6 - box[3]
        tile.cell.add(gdstk.Reference(tap_cell, (tx, ty)))
        x, y = tx + (metal[0] + metal[2]) / 2, ty + (metal[1] + metal[3]) / 2
        square(tile.cell, VIA1, x, y, 0.19)
        square(tile.cell, METAL2, x, y, PAD)
        tile.pin("t", x, y)
        tile.depth = -(ty - 0.6)
    return tile


def tap_tile(name, device_cell):
    box = layer_box(device_cell, METAL1)
    diffusion = layer_box(device_cell, ACTIV)
    tile = Tile(name, -0.5, diffusion[2] + 0.5)
    origin = -ROW_GAP - diffusion[3]
    tile.cell.add(gdstk.Reference(device_cell, (0, origin)))
    if name == "tile_ptap":
        rect(tile.cell, PSD, -0.25, origin - 0.25, diffusion[2] + 0.25, origin + diffusion[3] + 0.25)
    x, y = (box[0] + box[2]) / 2, origin + (box[1] + box[3]) / 2
    square(tile.cell, VIA1, x, y, 0.19)
    square(tile.cell, METAL2, x, y, PAD)
    tile.pin("t", x, y)
    tile.depth = -(origin - 0.5)
    return tile


def resistor_tile(name, device_cell):
    low, high = metal1_boxes(device_cell)[0], metal1_boxes(device_cell)[-1]
    tile = Tile(name, -0.45, 1.35)
    origin = -ROW_GAP - high[3]
    tile.cell.add(gdstk.Reference(device_cell, (0, origin)))

    # contact the top end
    x, y = (high[0] + high[2]) / 2, origin + (high[1] + high[3]) / 2
    square(tile.cell, VIA1, x, y, 0.19)
    square(tile.cell, METAL2, x, y, PAD)
    tile.pin("p", x, y)

    # lead the bottom end out beside the body
    y = origin + (low[1] + low[3]) / 2
    rect(tile.cell, METAL1, low[0], origin + low[1], 1.11, origin + low[3])
    tile.via1(0.95, y)
    tile.pin("n", 0.95, y)
    tile.depth = -(origin + low[1] - 0.5)
    return tile


def mim_tile(name, device_cell, top_stack, bottom_stack):
    plate = layer_box(device_cell, 36)
    upper = layer_box(device_cell, 126)
    width, length = plate[2] - plate[0], plate[3] - plate[1]
    x0 = 0.8
    stack_y = length + 0.6 + 0.3 + 0.82
    origin = -ROW_GAP - (stack_y + 0.82)
    tile = Tile(name, 0.0, x0 + width + 0.9)
    tile.cell.add(gdstk.Reference(device_cell, (x0, origin)))

    # bring the top plate out past the bottom plate
    centre = x0 + width / 2
    rect(tile.cell, 126, centre - 0.82, origin + upper[3] - 0.5, centre + 0.82, origin + stack_y)
    tile.cell.add(gdstk.Reference(top_stack, (centre, origin + stack_y)))
    tile.pin("p", centre, origin + stack_y)

    # Contact the bottom plate below its left corner, so that the strap runs
    # up under the plate's Metal5 margin and the tile needs no side margin.
    rect(tile.cell, 67, x0 - 0.6, origin - 1.5, x0 + 0.4, origin)
    tile.cell.add(gdstk.Reference(bottom_stack, (x0 - 0.1, origin - 1.0)))
    tile.pin("n", x0 - 0.1, origin - 1.0)
    tile.depth = -(origin - 2.0)
    return tile


def npn_pins(tile, device_cell, x, y):
    """Collector, base and emitter of one npn13G2 at (x, y), each led out to its own strap."""
    bars = [box for box in metal1_boxes(device_cell) if box[2] - box[0] > 1.5]
    base, collector = min(bars, key=lambda box: box[1]), max(bars, key=lambda box: box[1])
    emitter = layer_box(device_cell, METAL2)
    base_strap, emitter_strap = base[0] - 0.6, emitter[2] + 0.7

    # keep the collector via clear of the emitter's wide Metal2
    cy = y + collector[3] - 0.105
    square(tile.cell, VIA1, x, cy, 0.19)
    tile.pin("c", x, cy - 0.145)

    # lead the base out to the left
    by = y + base[1] + 0.105
    bx = x + base[0] + 0.2
    square(tile.cell, VIA1, bx, by, 0.19)
    rect(tile.cell, METAL2, x + base_strap - 0.13, by - 0.1, bx + 0.145, by + 0.1)
    tile.pin("b", x + base_strap, by)

    # lead the emitter through Metal3 to the right
    ex = x + emitter[2] - 0.3
    square(tile.cell, VIA2, ex, y, 0.19)
    rect(tile.cell, METAL3, ex - 0.15, y - 0.15, x + emitter_strap + 0.15, y + 0.15)
    square(tile.cell, VIA2, x + emitter_strap, y, 0.19)
    rect(tile.cell, METAL2, x + emitter_strap - 0.13, y - 0.15, x + emitter_strap + 0.13, y + 0.15)
    tile.pin("e", x + emitter_strap, y)


def npn_tile(name, device_cell):
    box = device_cell.bounding_box()
    tile = Tile(name, box[0][0] - 0.4, layer_box(device_cell, METAL2)[2] + 1.2)
    y = -ROW_GAP - box[1][1]
    tile.cell.add(gdstk.Reference(device_cell, (0, y)))
    npn_pins(tile, device_cell, 0, y)
    tile.depth = -(y + box[0][1] - 0.5)
    return tile


def pair_tile(npn, tap):
    """The cross-quad of the eight pair units with dummies, and ties between the columns."""
    tile = Tile("pair", 0.0, 0.0)
    tap_box = layer_box(tap, ACTIV)
    metal = layer_box(tap, METAL1)
    bars = [box for box in metal1_boxes(npn) if box[2] - box[0] > 1.5]
    collector_y = max(box[3] for box in bars) - 0.105
    base_y = min(box[1] for box in bars) + 0.105
    top = npn.bounding_box()[1][1]
    rows_y = [-ROW_GAP - top - row * PAIR_ROW_PITCH for row in range(len(PAIR_ROWS))]
    centres, tie_x = [], []

    # join the ties beside a column on Metal2
    def ties(x):
        points = []
        for y in rows_y:
            origin = y - tap_box[3] / 2
            tile.cell.add(gdstk.Reference(tap, (x, origin)))
            rect(tile.cell, PSD, x - 0.25, origin - 0.25, x + tap_box[2] + 0.25, origin + tap_box[3] + 0.25)
            tx, ty = x + (metal[0] + metal[2]) / 2, origin + (metal[1] + metal[3]) / 2
            square(tile.cell, VIA1, tx, ty, 0.19)
            square(tile.cell, METAL2, tx, ty, PAD)
            points.append((tx, ty))
        rect(tile.cell, METAL2, points[0][0] - 0.13, points[-1][1], points[0][0] + 0.13, points[0][1])
        tile.pin("t", *points[0])
        tie_x.append(points[0][0])
        return tap_box[2] + 1.0

    x = 0.6
    if -1 in PAIR_TAP_AFTER:
        x += ties(x + 0.5)
    for column in range(len(PAIR_ROWS[0])):
        centres.append(x + PAIR_PITCH / 2)
        x += PAIR_PITCH
        if column in PAIR_TAP_AFTER:
            x += ties(x + 0.5)
    tile.right = x + 0.4
    tile.depth = -(rows_y[-1] - top - 0.5)

    # take each unit's collector up, base down and emitter onto its line
    live = [column for column, side in enumerate(PAIR_ROWS[0]) if side != "dummy"]
    for row, y in enumerate(rows_y):
        for column, centre in enumerate(centres):
            side = PAIR_ROWS[row][column]
            tile.cell.add(gdstk.Reference(npn, (centre, y)))
            square(tile.cell, VIA1, centre, y + collector_y, 0.19)
            square(tile.cell, VIA1, centre, y + base_y, 0.19)
            if side == "dummy":
                rect(tile.cell, METAL2, centre - 0.13, y + base_y - 0.145, centre + 0.13, y + collector_y + 0.145)
                nearest = min(tie_x, key=lambda tx: abs(tx - centre))
                rect(tile.cell, METAL2, min(centre, nearest), y - 0.13, max(centre, nearest), y + 0.13)
                continue
            for role, start in ((f"{side}:c", collector_y - 0.145), (f"{side}:b", base_y + 0.145)):
                line = y + PAIR_LINES[row][role]
                rect(tile.cell, METAL2, centre - 0.13, y + start, centre + 0.13, line)
                rect(tile.cell, METAL2, centre - 0.13, line - 0.18, centre + 0.13, line + 0.18)
                square(tile.cell, VIA2, centre, line, 0.19)
            square(tile.cell, VIA2, centre + 0.6, y, 0.19)

        # run the lines across the live units
        low, high = centres[live[0]] - 0.5, centres[live[-1]] + 0.9
        for role, offset in PAIR_LINES[row].items():
            rect(tile.cell, METAL3, low, y + offset - 0.13, high, y + offset + 0.13)

    # join both rows' lines and lead them up to the channel
    for role, (column, offset) in PAIR_EXITS.items():
        ex = centres[column] + offset
        lines = [y + PAIR_LINES[row][role] for row, y in enumerate(rows_y)]
        rect(tile.cell, METAL2, ex - 0.13, min(lines) - 0.18, ex + 0.13, max(lines) + 0.18)
        for line in lines:
            square(tile.cell, VIA2, ex, line, 0.19)
        tile.pin(role, ex, max(lines))
    return tile


# Assembly

def main():
    build = ROOT / "build" / "gds"
    build.mkdir(parents=True, exist_ok=True)
    ports, devices, skipped = devices_of_column()
    print(f"netlist: {len(devices)} devices, {len(ports)} ports")
    if skipped:
        print(f"netlist: not drawn, no kit device: {' '.join(skipped)}")

    # draw one kit cell per device size
    variants = {"ptap": ("ptap1", {"w": "0.78u", "l": "0.78u"}), "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
                "stack_m2_tm1": ("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}),
                "stack_m2_m5": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2})}
    for device in devices:
        model, params = device["model"], device["params"]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            fingers = int(params.get("ng", "1"))
            width = round(number(params["w"]) * 1e6, 3)
            length = f"{round(number(params['l']) * 1e6, 3)}u"
            kind = model.split("_")[-1]
            size = {"w": f"{width}u", "l": length, "ng": fingers}

            # matched devices are drawn a finger at a time, to be interleaved
            if any(device["name"] in map(unmirrored, group) for group in MATCHED):
                size = {"w": f"{round(width / fingers, 3)}u", "l": length, "ng": 1}
                device["fingers"] = fingers
        elif model in ("rppd", "rhigh"):
            kind, size = model, {"w": params["w"], "l": params["l"]}
        elif model == "cap_cmim":
            kind, size = "cmim", {"w": params["w"], "l": params["l"]}
        elif model == "npn13G2" and int(params.get("nx", "1")) > 1:
            kind, size = "npn13G2", {"Nx": int(params["nx"])}
        elif model == "npn13G2":
            device["variant"] = "npn13G2"
            continue
        else:
            sys.exit(f"no drawing for {device['name']} ({model})")
        device["variant"] = variant_name(kind, size)
        variants[device["variant"]] = (kind, size)
    cells = make_pcells(variants, build)
    cells["npn13G2"] = kit_npn()

    # make one tile per variant
    tiles = {"ptap": tap_tile("tile_ptap", cells["ptap"]), "ntap": tap_tile("tile_ntap", cells["ntap"])}
    for device in devices:
        name = device["variant"]
        if name in tiles:
            continue
        model = device["model"]
        if model.startswith("sg13_lv_"):
            tiles[name] = mos_tile(f"tile_{name}", cells[name], cells["ntap" if model.endswith("pmos") else "ptap"])
        elif model in ("rppd", "rhigh"):
            tiles[name] = resistor_tile(f"tile_{name}", cells[name])
        elif model == "cap_cmim":
            tiles[name] = mim_tile(f"tile_{name}", cells[name], cells["stack_m2_tm1"], cells["stack_m2_m5"])
        else:
            tiles[name] = npn_tile(f"tile_{name}", cells[name])
    placements = placement_order(devices, tiles, cells)

    # place stage by stage, both rows from a common start, with ties in reach
    top_cell = gdstk.Cell("sense_column")
    references = {False: [], True: []}
    straps = {False: [], True: []}
    x = {False: 0.0, True: 0.0}
    last_tie = {False: -1e9, True: -1e9}

    def place(tile, upper, nets, mirrored=False):
        origin = x[upper] + tile.right if mirrored else x[upper] - tile.left
        references[upper].append((gdstk.Reference(tile.cell, (origin, 0)), mirrored))
        for (role, px, py), net in zip(tile.pins, nets):
            straps[upper].append((net, origin - px if mirrored else origin + px, py))
        x[upper] += tile.right - tile.left

    def tie(upper):
        place(tiles["ntap" if upper else "ptap"], upper, ["vdd" if upper else "vss"])
        last_tie[upper] = x[upper]

    # A run is a tile or a matched group, and no tie goes inside a run. One
    # wider than the tie reach gets a tie on each side, so that a wide group's
    # ties stay mirror-symmetric; a narrower one gets a tie before it when its
    # last member would be out of reach.
    stage, last = 0, 0
    for position, (name, tile, device, nets, mirrored, run, index) in enumerate(placements):
        upper = device is not None and device["model"] == "sg13_lv_pmos"
        if index != stage:
            print(f"stage {stage}: lower row to {x[False]:.1f} um, upper row to {x[True]:.1f} um")
            stage = index
            x[False] = x[True] = max(x.values())
        if run:
            last = position + run - 1
            widths = [item[1].right - item[1].left for item in placements[position:last + 1]]
            wide = sum(widths) > TIE_REACH
            if wide or x[upper] + sum(widths[:-1]) - last_tie[upper] > TIE_REACH:
                tie(upper)
        place(tile, upper, nets, mirrored)
        if wide and position == last:
            tie(upper)

    # Lead the lower row's straps on Metal2 and the upper row's on Metal4 into
    # one channel, so that both rows can share it over the same length.
    spans, tracks = {}, {}
    for net, sx, _ in straps[False] + straps[True]:
        low, high = spans.get(net, (sx, sx))
        spans[net] = (min(low, sx), max(high, sx + 1.0))
    for port in ports:
        spans.setdefault(port, (0.5, 1.5))

    # Give the latch nets neighbouring tracks in a mirrored order, so that the
    # clock couples alike into both sides, then pack the rest left to right.
    ends = []
    for group in TRACK_GROUPS:
        for net in group:
            if not net:
                ends.append([(-math.inf, math.inf)])
            elif net in spans:
                tracks[net] = len(ends)
                ends.append([spans[net]])
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        if net in tracks:
            continue
        free = next((i for i, taken in enumerate(ends) if all(high < start - 0.8 or low > end + 0.8 for start, end in taken)), None)
        if free is None:
            free = len(ends)
            ends.append([])
        ends[free].append((low, high))
        tracks[net] = free
    channel = ROW_GAP + 0.4
    upper_base = channel + len(ends) * TRACK_PITCH + 0.4
    print(f"channel: {len(spans)} nets on {len(ends)} tracks")

    def track_y(net):
        return channel + tracks[net] * TRACK_PITCH

    for net, (low, high) in spans.items():
        y = track_y(net)
        rect(top_cell, METAL3, low - 0.25, y - TRACK_WIDTH / 2, high + 0.25, y + TRACK_WIDTH / 2)

    # strap the lower row on Metal2
    for reference, mirrored in references[False]:
        reference.rotation, reference.x_reflection = (math.pi, True) if mirrored else (0, False)
        top_cell.add(reference)
    for net, sx, sy in straps[False]:
        y = track_y(net)
        rect(top_cell, METAL2, sx - STRAP_WIDTH / 2, sy, sx + STRAP_WIDTH / 2, y + 0.18)
        square(top_cell, VIA2, sx, y, 0.19)

    # mirror the upper row onto the channel and stack each pin up to Metal4
    for reference, mirrored in references[True]:
        reference.origin = (reference.origin[0], upper_base)
        reference.rotation, reference.x_reflection = (math.pi, False) if mirrored else (0, True)
        top_cell.add(reference)
    for net, sx, sy in straps[True]:
        y, pin = track_y(net), upper_base - sy
        rect(top_cell, METAL2, sx - STRAP_WIDTH / 2, pin - 0.38, sx + STRAP_WIDTH / 2, pin + 0.38)
        square(top_cell, VIA2, sx, pin, 0.19)
        rect(top_cell, METAL3, sx - STRAP_WIDTH / 2, pin - 0.38, sx + STRAP_WIDTH / 2, pin + 0.38)
        square(top_cell, VIA3, sx, pin, 0.19)
        rect(top_cell, METAL4, sx - STRAP_WIDTH / 2, y - 0.18, sx + STRAP_WIDTH / 2, pin + 0.15)
        square(top_cell, VIA3, sx, y, 0.19)

    # cover the upper row with one well
    depth = max([tiles["ntap"].depth] + [tile.depth for _, tile, device, *_ in placements if device is not None and device["model"] == "sg13_lv_pmos"])
    rect(top_cell, NWELL, -0.5, upper_base + ROW_GAP - 0.31, max(x.values()) + 0.5, upper_base + depth + 0.1)

    # label the ports on Metal3
    for port in ports:
        low, _ = spans[port]
        y = track_y(port)
        rect(top_cell, METAL3, low - 0.2, y - TRACK_WIDTH / 2, low + 0.3, y + TRACK_WIDTH / 2, datatype=PIN)
        top_cell.add(gdstk.Label(port, (low + 0.05, y), layer=METAL3, texttype=TEXT))

    library = gdstk.Library("sense_column", unit=1e-6, precision=1e-9)
    library.add(top_cell, *top_cell.dependencies(True))
    target = build / "sense_column.gds"
    library.write_gds(str(target))
    (x0, y0), (x1, y1) = top_cell.bounding_box()
    print(f"wrote {target}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def placement_order(devices, tiles, cells):
    """Stage by stage, each device once a finger, matched groups in their own order."""
    pair = [device for device in devices if device["name"].startswith("xsense_xq")]
    sides = {"a": pair[:len(pair) // 2], "b": pair[len(pair) // 2:]}
    pair_tile_ = pair_tile(cells["npn13G2"], cells["ptap"])
    by_name = {device["name"]: device for device in devices}
    missing = {unmirrored(entry) for group in MATCHED for entry in group} - set(by_name)
    if missing:
        sys.exit(f"matched devices not in the netlist: {' '.join(sorted(missing))}")

    # check that each matched device is listed once a finger
    for group in MATCHED:
        entries = [unmirrored(entry) for entry in group]
        wrong = [name for name in dict.fromkeys(entries) if entries.count(name) != by_name[name].get("fingers", 1)]
        if wrong:
            sys.exit(f"matched devices listed other than once a finger: {' '.join(wrong)}")

    # group the devices into sections in netlist order
    sections = {"pair": [("xsense_pair", pair_tile_, None, [pair_net(role, sides) for role, *_ in pair_tile_.pins], False, 1)]}
    for block in BLOCKS:
        section, done = block, set()
        for device in devices:
            if not device["name"].startswith(block + "_") or device in pair or device["name"] in done:
                continue
            if device["name"] in MARKERS:
                section = device["name"]
            group = next((group for group in MATCHED if device["name"] in map(unmirrored, group)), [device["name"]] * device.get("fingers", 1))
            for position, entry in enumerate(group):
                member = by_name[unmirrored(entry)]
                tile = tiles[member["variant"]]
                nets = [terminal_net(member, role) for role, *_ in tile.pins]
                run = 0 if position else len(group)
                sections.setdefault(section, []).append((member["name"], tile, member, nets, entry.startswith("~"), run))
            done.update(map(unmirrored, group))

    # check that each section is in exactly one stage
    staged = [name for stage in STAGES for name in stage]
    if sorted(staged) != sorted(sections):
        sys.exit(f"stages and sections differ: {sorted(set(staged) ^ set(sections))}")
    return [(*item, index) for index, stage in enumerate(STAGES) for name in stage for item in sections[name]]


def unmirrored(entry):
    return entry.lstrip("~")


def terminal_net(device, role):
    nets = device["nets"]
    model = device["model"]
    if model.startswith("sg13_lv_"):
        return {"d": nets[0], "g": nets[1], "s": nets[2], "t": nets[3]}[role]
    if model == "npn13G2":
        return {"c": nets[0], "b": nets[1], "e": nets[2]}[role]
    return {"p": nets[0], "n": nets[1]}[role]


def pair_net(role, sides):
    if role == "t":
        return "vss"
    side, terminal = role.split(":")
    if side == "dummy":
        return "vss"
    return terminal_net(sides[side][0], terminal)


if __name__ == "__main__":
    main()
