import math
import os
import re
import sys

import klayout.db as db

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build/layout/biquad_master.gds")
SOURCES = ["biquad_master", "gm_bias", "idle_det", "gm_cell", "node_load", "cap_unit"]
PORTS = ["inp", "inn", "lpp", "lpn", "ictl", "vcm", "vcc", "gnd", "pdn"]

POLY, CONT, M1, V1, M2, V2, M3, V3, M4, V4, M5, TV1, TM1, NWELL = (
    (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
    (125, 0), (126, 0), (31, 0))
GAP = 2.0          # between device outlines
TRACK = 1.0        # channel pitch
SEGMENT = 27.5     # longest straight resistor leg

# NETLIST

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def value(text, scope):
    text = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e-?\d+)?)([fpnumk]?)(?![\w.])",
                  lambda m: repr(float(m[1]) * SCALE.get(m[2], 1)), text.strip("{}"))
    return eval(text, {}, dict(scope))


def read_subcircuits():
    found = {}
    for name in SOURCES:
        body = None
        for line in open(os.path.join(ROOT, "ip", name + ".sp")):
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                body = []
                found[words[1]] = ([w for w in words[2:] if "=" not in w],
                                   dict(w.split("=") for w in words[2:] if "=" in w), body)
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None:
                body.append(words)
    return found


def flatten(subcircuits, name, nets, prefix="", given=None, devices=None):
    devices = [] if devices is None else devices
    ports, defaults, body = subcircuits[name]
    scope = {key: value(text, {}) for key, text in defaults.items()} | (given or {})
    local = dict(zip(ports, nets))
    for words in body:
        pins = [w for w in words[1:] if "=" not in w]
        values = {key: value(text, scope) for key, text in (w.split("=", 1) for w in words[1:] if "=" in w)}
        model, nodes = pins[-1], [local.get(net, prefix + net) for net in pins[:-1]]
        if words[0][0].lower() == "c":
            continue  # wire-load estimates, replaced by the drawn wiring
        if model in subcircuits:
            flatten(subcircuits, model, nodes, prefix + words[0] + ".", values, devices)
        else:
            devices.append((prefix + words[0], model, nodes, values))
    return devices


# DRAWING

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("biquad_master")
layers = {}


def box(layer, x1, y1, x2, y2):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    top.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, side):
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def shapes(cell, layer):
    index = layout.find_layer(*layer)
    found = [] if index is None else [s.dbox for s in cell.each_shape(index) if s.is_box()]
    return sorted(found, key=lambda b: (b.left, b.bottom))


def via1(x, y):
    square(M1, x, y, 0.32)
    square(V1, x, y, 0.19)


def stack(x, y):
    """Vias from Metal5 down to Metal2 at one point."""
    for metal, via in ((M5, V4), (M4, V3), (M3, V2)):
        square(metal, x, y, 0.42)
        square(via, x, y, 0.19)


def um(metres):
    return f"{metres * 1e6:.4g}u"


class Placed:
    """A drawn device: its outline and the points where its nets leave for the channel."""

    def __init__(self):
        self.left, self.bottom, self.right, self.top = 0, 0, 0, 0
        self.exits = []  # (net, x, y)


def draw_mos(device, x, y, pmos):
    name, model, (drain, gate, source, bulk), values = device
    ng = int(values.get("ng", 1))
    cell = pcell("pmosHV" if pmos else "nmosHV", {"w": um(values["w"]), "l": um(values["l"]), "ng": ng}, x, y)
    assert bulk == ("vcc" if pmos else "gnd"), name
    placed, outline = Placed(), cell.dbbox().moved(x, y)
    strips = [b.moved(x, y) for b in shapes(cell, M1)]
    gates = [b.moved(x, y) for b in shapes(cell, POLY)]
    for n, strip in enumerate(strips):
        via1(strip.center().x, strip.top - 0.16)
        placed.exits.append((drain if n % 2 == 0 else source, strip.center().x, strip.top - 0.16))

    # gate bar with its contact left of the device
    contact_x, bar = gates[0].left - 1.1, (y - 1.02, y - 0.62)
    for finger in gates:
        box(POLY, finger.left, bar[1] - 0.01, finger.right, finger.bottom + 0.01)
    box(POLY, contact_x - 0.2, bar[0], gates[-1].right, bar[1])
    square(CONT, contact_x, y - 0.82, 0.16)
    via1(contact_x, y - 0.82)
    placed.exits.append((gate, contact_x, y - 0.82))
    placed.left, placed.bottom = min(outline.left, contact_x - 0.4), min(outline.bottom, y - 1.2)
    placed.right, placed.top = outline.right, outline.top

    # a long device gets a tie along its whole gate, to keep every part of it within 20 um of one
    if values["l"] > 15e-6:
        tie_y, span = outline.top + 0.8, (gates[0].left, gates[-1].right)
        pcell("ntap1" if pmos else "ptap1", {"w": f"{span[1] - span[0]:.2f}u", "l": "1u"}, span[0], tie_y)
        middle = (span[0] + span[1]) / 2
        via1(middle, tie_y + 0.5)
        placed.exits.append((bulk, middle, tie_y + 0.5))
        placed.top = tie_y + 1.3
        if pmos:
            box(NWELL, outline.left, outline.bottom, outline.right, tie_y + 1.3)
    elif pmos:
        tie_x = placed.right + 0.8
        pcell("ntap1", {"w": "1u", "l": "1u"}, tie_x, y)
        via1(tie_x + 0.5, y + 0.5)
        placed.exits.append(("vcc", tie_x + 0.5, y + 0.5))
        box(NWELL, outline.left, outline.bottom, tie_x + 1.3, outline.top)
        placed.right = tie_x + 1.3
    return placed


def draw_npn(device, x, y):
    name, model, (collector, base, emitter, substrate), values = device
    cell = pcell("npn13G2", {"Nx": int(values["Nx"])}, x, y)
    placed, outline = Placed(), cell.dbbox().moved(x, y)
    metal1 = [b.moved(x, y) for b in shapes(cell, M1)]
    c_strip = max(metal1, key=lambda b: b.top)
    b_strip = min(metal1, key=lambda b: b.bottom)
    e_box = shapes(cell, M2)[0].moved(x, y)

    box(M1, c_strip.right - 0.46, c_strip.bottom, c_strip.right - 0.14, c_strip.top + 0.5)
    via1(c_strip.right - 0.3, c_strip.top + 0.3)
    placed.exits.append((collector, c_strip.right - 0.3, c_strip.top + 0.3))
    box(M1, b_strip.left - 0.8, b_strip.bottom, b_strip.left + 0.1, b_strip.top)
    via1(b_strip.left - 0.6, b_strip.center().y)
    placed.exits.append((base, b_strip.left - 0.6, b_strip.center().y))
    placed.exits.append((emitter, e_box.center().x, e_box.top - 0.1))
    placed.left, placed.bottom, placed.right, placed.top = outline.left, outline.bottom, outline.right, outline.top
    return placed


def draw_resistor(device, x, y):
    """Straight legs in series, joined on Metal1, so no bend needs a length correction."""
    name, model, (end_a, end_b, substrate), values = device
    width, length = values["w"] * 1e6, values["l"] * 1e6
    legs = max(1, math.ceil(length / SEGMENT - 1e-9))
    pitch = width + 1.0
    placed = Placed()
    params = {"w": um(values["w"]), "l": f"{length / legs:.4f}u"}
    if model != "rsil":
        params["b"] = 0
    ends = []
    for leg in range(legs):
        cell = pcell(model, params, x + leg * pitch, y)
        pads = sorted((b.moved(x + leg * pitch, y) for b in shapes(cell, M1)), key=lambda b: b.bottom)
        ends.append(pads)
        outline = cell.dbbox().moved(x + leg * pitch, y)
        placed.top = max(placed.top, outline.top)
        placed.bottom = min(placed.bottom, outline.bottom) if leg else outline.bottom
        placed.right = outline.right
        if leg == 0:
            placed.left = outline.left
    for leg in range(legs - 1):
        side = 1 if leg % 2 == 0 else 0
        first, second = ends[leg][side], ends[leg + 1][side]
        box(M1, first.left, first.bottom, second.right, second.top)

    low = ends[0][0]
    box(M1, low.left - 0.8, low.bottom, low.right, low.top)
    via1(low.left - 0.55, low.center().y)
    placed.exits.append((end_a, low.left - 0.55, low.center().y))
    placed.left -= 0.9
    last = ends[-1][1 if legs % 2 == 1 else 0]
    if legs % 2 == 1:
        via1(last.center().x, last.center().y)
        placed.exits.append((end_b, last.center().x, last.center().y))
    else:
        box(M1, last.left, last.bottom, last.right + 0.8, last.top)
        via1(last.right + 0.55, last.center().y)
        placed.exits.append((end_b, last.right + 0.55, last.center().y))
        placed.right += 0.9
    return placed


def mim_terminals(plate, top_net, bottom_net):
    """Bottom plate by a Metal5 tab on the left, top plate by a TopMetal1 tab to a Metal5 island on the right."""
    box(M5, plate.left - 1.8, plate.bottom, plate.left + 0.1, plate.bottom + 1.0)
    box(TM1, plate.right - 0.5, plate.top - 2.0, plate.right + 3.4, plate.top)
    island = (plate.right + 2.5, plate.top - 1.0)
    square(M5, *island, 1.0)
    square(TV1, *island, 0.42)
    return [(bottom_net, plate.left - 1.0, plate.bottom + 0.5), (top_net, *island)]


def draw_mim(device, x, y):
    name, model, (top_plate, bottom_plate), values = device
    cell = pcell("cmim", {"w": um(values["w"]), "l": um(values["l"])}, x, y)
    placed, outline = Placed(), cell.dbbox().moved(x, y)
    plate = shapes(cell, M5)[0].moved(x, y)
    plate.top = shapes(cell, TM1)[0].moved(x, y).top
    plate.right = shapes(cell, TM1)[0].moved(x, y).right
    for net, px, py in mim_terminals(plate, top_plate, bottom_plate):
        stack(px, py)
        placed.exits.append((net, px, py))
    placed.left, placed.bottom, placed.right, placed.top = outline.left - 1.9, outline.bottom, plate.right + 3.5, outline.top
    return placed


def draw_tap(x, y):
    pcell("ptap1", {"w": "1u", "l": "1u"}, x, y)
    via1(x + 0.5, y + 0.5)
    placed = Placed()
    placed.left, placed.bottom, placed.right, placed.top = x, y, x + 1.0, y + 1.0
    placed.exits.append(("gnd", x + 0.5, y + 0.5))
    return placed


def draw(device, x, y):
    model = device[1]
    if model == "sg13_hv_nmos":
        return draw_mos(device, x, y, False)
    if model == "sg13_hv_pmos":
        return draw_mos(device, x, y, True)
    if model == "npn13G2":
        return draw_npn(device, x, y)
    if model in ("rsil", "rppd", "rhigh"):
        return draw_resistor(device, x, y)
    if model == "cap_cmim":
        return draw_mim(device, x, y)
    raise ValueError(f"no drawing for {device[0]} ({model})")


def place(device, x, y):
    """Draw once in a scratch cell to learn the outline, then for real with its lower left corner at x, y."""
    global top
    real, top = top, layout.create_cell("scratch")
    outline = draw(device, 0, 0)
    layout.delete_cell(top.cell_index())
    top = real
    return draw(device, x - outline.left, y - outline.bottom)


# ROWS AND CHANNELS
# Every row has a channel of Metal3 tracks above it, one a net. Each device terminal rises on its own
# Metal2 line to its net's track. Nets that leave the row run on to a Metal4 spine left of the rows.

def riser(x, y, track_y):
    box(M2, x - 0.15, y - 0.15, x + 0.15, track_y + 0.15)
    square(V2, x, track_y, 0.19)


class Row:
    def __init__(self, name):
        self.name, self.exits, self.top, self.right = name, [], 0, 0

    def add(self, placed):
        self.exits += placed.exits
        self.top, self.right = max(self.top, placed.top), max(self.right, placed.right)


def build_row(name, entries, devices, y, lefts):
    """lefts holds the left edge of every device placed so far, so a row can line up with another."""
    row, x = Row(name), 0.0
    for entry in entries:
        if isinstance(entry, tuple):
            x = max(x, lefts[entry[1]])
            continue
        if entry == "tap":
            placed = draw_tap(x, y)
        elif isinstance(entry, list):
            # long devices stacked, each one a step right so that no two risers meet
            placed, level_y = Placed(), y
            for step, each in enumerate(entry):
                part = place(devices.pop(each), x + 2.5 * step, level_y)
                placed.exits += part.exits
                placed.right, placed.top = max(placed.right, part.right), part.top
                level_y = part.top + 1.0
        else:
            placed = place(devices.pop(entry), x, y)
            lefts[entry] = placed.left
        row.add(placed)
        x = placed.right + GAP
    return row


def channel(exits, base_y, widths):
    """Tracks for the nets of one row, in the order met from the left: {net: [y, x_min, x_max, width]}."""
    order = []
    for net, x, y in sorted(exits, key=lambda e: e[1]):
        if net not in order:
            order.append(net)
    tracks, y = {}, base_y
    for net in order:
        width = widths.get(net, 0.4)
        y += width / 2
        xs = [x for n, x, _ in exits if n == net]
        tracks[net] = [y, min(xs), max(xs), width]
        y += width / 2 + TRACK - 0.4
    return tracks, y


# CAPACITOR ARRAY
# Columns come in pairs about a gap that holds the p, gnd and n buses of one node on Metal4. The
# columns of bp and lp go B L L B B L L B ..., so each node is centred on the array, and each gap
# serves one node only. The left column of a gap carries the top plates of one side and the right
# column those of the other. The pairs go plain and flipped two at a time, so half of the plates
# that face the other node are of like sign and the coupling between the nodes cancels
# differentially. Each unit reaches its buses by a Metal5 tab from the bottom plate and
# a TopMetal1 tab from the top plate. The outer ring of units is dummies on gnd.

UNIT = 12.9
PLATE = UNIT + 1.2
BUS_GAP = 7.0
PAIR = 2 * PLATE + BUS_GAP + 0.6
PITCH_Y = PLATE + 0.6
ORDER = "BLLBBLLBBLLBBLLB"


def cap_array(devices, rows, x0, y0):
    units = {}
    for d in sorted(devices.values(), key=lambda d: d[0]):
        if re.fullmatch(r"xc(bp|lp)\d+\.xc[12]", d[0]):
            units.setdefault((d[2][0], d[2][1]), []).append(d)
    bottoms = {}
    for column in range(len(ORDER) + 2):
        pair, right = divmod(column, 2)
        node = "bp" if ORDER[min(max(pair * 2 - 1, 0), len(ORDER) - 1)] == "B" else "lp"
        gap_x = x0 + pair * PAIR + PLATE
        bus_x = {net: gap_x + 2.3 + k * 1.2 for k, net in enumerate((node + "p", "gnd", node + "n"))}
        active = 0 < column <= len(ORDER)
        sides = (node + "p", node + "n") if (column - 1 + pair // 2) % 2 == 0 else (node + "n", node + "p")
        for row in range(rows + 2):
            mim_x = x0 + pair * PAIR + (PLATE + BUS_GAP if right else 0) + 0.6
            mim_y = y0 + row * PITCH_Y + 0.6
            if active and 0 < row <= rows:
                device = units[sides].pop()
                devices.pop(device[0])
                top_net, bottom_net = device[2]
            else:
                top_net = bottom_net = "gnd"
            pcell("cmim", {"w": um(UNIT * 1e-6), "l": um(UNIT * 1e-6)}, mim_x, mim_y)
            if not right:
                tab_y, island_y, tm_y = mim_y + 0.4, mim_y + 10.3, (mim_y + 8.9, mim_y + UNIT - 0.15)
                box(M5, mim_x + UNIT, tab_y, bus_x[bottom_net] + 0.3, tab_y + 1.0)
                box(TM1, mim_x + UNIT - 0.15, tm_y[0], bus_x[top_net] + 0.63, tm_y[1])
            else:
                tab_y, island_y, tm_y = mim_y + 2.0, mim_y + 4.9, (mim_y + 3.8, mim_y + 7.0)
                box(M5, bus_x[bottom_net] - 0.3, tab_y, mim_x, tab_y + 1.0)
                box(TM1, bus_x[top_net] - 0.63, tm_y[0], mim_x + 0.15, tm_y[1])
            square(V4, bus_x[bottom_net], tab_y + 0.5, 0.19)
            square(M5, bus_x[top_net], island_y + 0.5, 1.0)
            square(TV1, bus_x[top_net], island_y + 0.5, 0.42)
            square(V4, bus_x[top_net], island_y + 0.5, 0.19)
        if right:
            for net, bx in bus_x.items():
                bottoms.setdefault(net, []).append(bx)
    assert not any(units.values()), "capacitor units left over"
    return bottoms, (rows + 2) * PITCH_Y


# FLOORPLAN

def gm_cell_row(prefix):
    names = ["xra1", "xrb1", "xrb2", "xra2", "tap", "xta1", "xtb1", "xtb2", "xta2", "tap",
             "xda1", "xqa1", "xqb1", "xdb1", "tap", "xda2", "xqa2", "xqb2", "xdb2", "tap",
             "xta3", "xtb3", "xtb4", "xta4", "tap", "xra3", "xrb3", "xrb4", "xra4", "tap", "xhta", "xhtb", "tap"]
    return [n if n == "tap" else prefix + n for n in names]


def node_load_row(prefix):
    names = ["xccp", "xrea", "tap", "xqta", "xmca", "xma1", "xma2", "tap", "xmlp", "xmd", "xmgd", "xmgoff", "xmln",
             "tap", "xmb2", "xmb1", "xmcb", "xqtb", "tap", "xreb", "xccn", "tap", "xmhp", "xmhn", "xmta", "xmtb",
             "xmhb", "xmhr", "tap", "xmni", "tap", "xmpi", "xmgup", "tap", "xqh1", "xqh2",
             "xrh1", "xrh2", "xcgd", ["xmka", "xmkb", "xmsp", "xmsn"]]
    return [n if n == "tap" else [prefix + m for m in n] if isinstance(n, list) else prefix + n for n in names]


def bias_rows():
    """The Q1 row is built like a gm_cell row and lines up with the tails of the rows below it."""
    q1 = [f"xbias.xq1{c}" for c in "abcdefgh"]
    r1 = [f"xbias.xr1{c}" for c in "abcdefgh"]
    first = (r1[:4] + ["tap", ("align", "xgin.xta1")] + q1[:4] + ["tap", "xbias.xm1c", "tap", "xbias.xrz", "xbias.xcc",
             ("align", "xgin.xta3")] + q1[4:] + ["tap", ("align", "xgin.xra3")] + r1[4:] + ["tap"])
    second = ["xbias.xq2", "tap", "xbias.xm2c", "xbias.xmp1", "xbias.xmp2", "xbias.xrbl", "xbias.xcd", "xbias.xmref",
              "tap", "xbias.xq4", "xbias.xmrb", "xbias.xrb", "xbias.xmpi", "xbias.xmni", "xbias.xmoff", "xbias.xmin",
              "xbias.xmvb", "tap", "xidle.xqid", "xidle.xrid", "xidle.xmidc", "tap", "xidle.xmidq", ["xidle.xmidp"]]
    return ("bias_q1", first), ("bias", second)


def main():
    subcircuits = read_subcircuits()
    flat = flatten(subcircuits, "biquad_master", PORTS)
    devices = {d[0]: d for d in flat}
    widths = {"vcc": 1.0, "gnd": 1.0}

    # the Q1 row sits in the middle of the six gm_cell rows, at the centroid of their tails
    q1_row, bias_row = bias_rows()
    cells = [(f"cell_{p}", gm_cell_row(f"{p}.")) for p in ("xg1a", "xg2a", "xgin", "xgt", "xg2b", "xg1b")]
    plan = [bias_row, ("load_bp", node_load_row("xlbp.")), ("load_lp", node_load_row("xllp."))]
    plan += cells[:3] + [q1_row] + cells[3:]

    rows, y, lefts = [], 0.0, {}
    for name, entries in plan:
        row = build_row(name, entries, devices, y, lefts)
        tracks, y_end = channel(row.exits, row.top + 1.5, widths)
        rows.append((row, tracks))
        y = y_end + 3.0

    bottoms, height = cap_array(devices, 24, 0.0, y + 8.0)
    assert not devices, f"devices not drawn: {sorted(devices)[:8]}"
    cap_tracks, cap_y = {}, y + 0.4
    for net in ("bpp", "bpn", "gnd", "lpn", "lpp"):
        width = widths.get(net, 0.4)
        cap_tracks[net] = [cap_y + width / 2, min(bottoms[net]), max(bottoms[net]), width]
        for bx in bottoms[net]:
            box(M4, bx - 0.25, cap_tracks[net][0] - 0.25, bx + 0.25, y + 8.0 + height - 0.3)
            square(V3, bx, cap_tracks[net][0], 0.19)
        cap_y += width + TRACK - 0.4

    # nets that leave their row, and the ports, get a spine
    seen = {}
    for row, tracks in rows:
        for net in tracks:
            seen[net] = seen.get(net, 0) + 1
    for net in cap_tracks:
        seen[net] = seen.get(net, 0) + 1
    spines = PORTS + sorted(n for n, count in seen.items() if count > 1 and n not in PORTS)
    spine_x, x = {}, -3.0
    for net in spines:
        width = 2.0 if net in widths else 0.6
        spine_x[net] = x - width / 2
        x -= width + 0.8

    # risers, tracks and spines
    reach = {}
    for row, tracks in rows:
        for net, x_pos, y_pos in row.exits:
            riser(x_pos, y_pos, tracks[net][0])
    for tracks in [t for _, t in rows] + [cap_tracks]:
        for net, (ty, x1, x2, width) in tracks.items():
            if net in spine_x:
                x1 = spine_x[net]
                square(V3, x1, ty, 0.19)
                reach.setdefault(net, []).append(ty)
            box(M3, x1 - 0.3, ty - width / 2, x2 + 0.3, ty + width / 2)

    # port labels on the Metal4 spines
    for net, ys in reach.items():
        width = 2.0 if net in widths else 0.6
        box(M4, spine_x[net] - width / 2, min(ys) - 0.4, spine_x[net] + width / 2, max(ys) + 0.4)
        if net in PORTS:
            top.shapes(layout.layer(50, 25)).insert(db.DText(net, spine_x[net], max(ys)))
    missing = [net for net in PORTS if net not in reach]
    assert not missing, f"ports with no wiring: {missing}"

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    bbox = top.dbbox()
    print(f"biquad_master: {bbox.width():.1f} x {bbox.height():.1f} um, {len(flat)} devices")


if __name__ == "__main__":
    main()
