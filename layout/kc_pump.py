#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# kc_pump.py  Layout of the pump and sample-hold
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "kc_pump.sp"

# ------------------------------------------------------------------------------
# Kit layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
CAPM    = (89, 44)
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
RPM     = (86, 20)
LVTN    = (125, 44)
TEXT    = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# ------------------------------------------------------------------------------
# Rules in use, um
# ------------------------------------------------------------------------------

GRID        = 0.005
SD          = 0.33    # source or drain between gates: licon 0.17 and 0.08 to poly
CUT         = 0.17    # licon and mcon
CUT_PITCH   = 0.36    # mcon spacing 0.19
DIFF_CUT    = 0.08    # diff around a licon
POLY_END    = 0.13    # poly past diff
PAD         = 0.33    # poly pad around a gate licon
PAD_GAP     = 0.20    # diff to the first pad
PAD_STEP    = 0.55    # adjacent gates alternate between two pad levels
M1_STRIP    = 0.26    # via1 0.15 with 0.055 each side
STRAP       = 0.32    # via1 0.15 with 0.085 above and below
STRAP_PITCH = 0.60
STRAP_SPACE = 1.00    # between straps that share a level
VIA1_SIZE   = 0.15
VIA2_SIZE   = 0.20
VIA3_SIZE   = 0.20
TRUNK       = 0.40
TRUNK_PITCH = 0.85
FAST_PITCH  = 1.20
TRACK_INSET = 0.35    # pulse tracks, from the rows' right edge
ISLAND_GAP  = 1.00    # also clears lvtn (0.18 around the gate, 0.38 apart)
IMPLANT     = 0.125
WELL        = 0.30
LVT_EDGE    = 0.18
TAP_WIDTH   = 0.41
TAP_HEIGHT  = 0.90
ROW_GAP     = 2.00
STRIPE      = 0.42
STRIPE_GAP  = 0.40
STRIPE_CUTS = 10.0
ONE_STRIPE  = 13.0    # tallest finger that the top stripe alone keeps within reach
STRIPE_DROP = 1.38    # diff to a stripe below the lower pad level

# ------------------------------------------------------------------------------
# Floorplan: rows of diffusion islands, bottom to top
# ------------------------------------------------------------------------------

# An island given as a list names its fingers left to right, and each finger
# is W over the device's finger count; "dummy" is an off finger on the row's
# rail. A chain names devices in order, and each is cut into as few fingers as
# the row's widest finger allows, so a resize needs no edit here.
def pairs(*names):
    return [n for name in names for n in (name, name)]


class Chain(tuple):
    pass


def chain(*names):
    return Chain(names)


# Row, widest finger of its chains (um), islands
ROWS = [
    # UP source, its replica and the sink copy in one mirror, with the
    # dummy-node feed on both sides
    ("source mirror", 12.0, [
        ["Mcomp"] * 9,
        ["dummy"] + pairs("Mpd", "Mup", "Mrep", "Mrep", "Mup", "Mpd") + ["dummy"],
        ["Mcomp"] * 9,
        chain("Mfix"),
        chain("Mcb_p", "Mcb_pm"),
        chain("Mbp_tail"),
        chain("Moff"),
    ]),
    ("source cascodes", 24.0, [
        ["Mcompc"] * 18,
        ["Mpdc"] * 2,
        ["Mrepc"] * 2,
        ["Mupc"] * 2,
    ]),
    # Steering pairs beside their cascodes, symmetric about the shared tail, with
    # the sample switch and its injection dummy next to the Cs side
    ("up steering", 6.0, [
        chain("Msd_p", "Mtg_p"),
        ["Msu_cs", "Msu_dm", "Msu_dm", "Msu_cs"],
    ]),
    # UP drive, switch gating and reset drive in one row pair between the
    # steering pairs, each chain in signal order
    ("pulse pmos", 6.0, [
        chain("Mua_p"), chain("Mub_p"), chain("Mus_p"), chain("Mut_p"), chain("Mgu1_p", "Mgu2_p"),
        chain("Muo_p"), chain("Mso_p"), chain("Msc_p1", "Msc_p2", "Msc_p3"), chain("Mnb_p1", "Mnb_p2"),
        chain("Mqd1_p", "Mqd2_p"), chain("Mqc_p1", "Mqc_p2"), chain("Mqb_p1", "Mqb_p2"),
        chain("Mra_p"), chain("Mrb_p"), chain("Mrs_p"), chain("Mrt_p"), chain("Mgr1_p", "Mgr2_p"),
    ]),
    ("pulse nmos", 6.0, [
        chain("Mua_n"), chain("Mub_n"), chain("Mus_n"), chain("Mut_n"), chain("Mgu1_n"), chain("Mgu2_n"),
        chain("Muo_n"), chain("Mso_n"), chain("Msc_n1", "Msc_n2", "Msc_n3"), chain("Mnb_n1", "Mnb_n2"),
        chain("Mqd1_n", "Mqd2_n"), chain("Mqc_n1", "Mqc_n2"), chain("Mqb_n1", "Mqb_n2"),
        chain("Mra_n"), chain("Mrb_n"), chain("Mrs_n"), chain("Mrt_n"), chain("Mgr1_n", "Mgr2_n"),
    ]),
    ("reset steering", 6.0, [
        chain("Msd_n", "Mtg_n"),
        ["Msr_cs", "Msr_dm", "Msr_dm", "Msr_cs"],
    ]),
    # 10x reset sink around its replica, with the trim mirror beyond
    ("sink cascodes", 8.0, [
        chain("Mndc"),
        ["Mrstc"] * 4,
    ]),
    # Mnd has one finger, so its drain ends an island and it stands alone
    ("sink mirror", 6.0, [
        chain("Mcb_nd"),
        ["dummy"] + ["Mrst"] * 5,
        ["Mnd"],
        ["Mrst"] * 5 + ["dummy"],
    ]),
    # Trim mirror in 4 um fingers, symmetric about the Mt3 drain. Mt1 and Mt0
    # are narrower and stand alone beside the centre
    ("trim mirror", 6.0, [
        ["dummy", "Mt4", "Mt4", "Mref"],
        ["Mbase"],
        ["Mt1"],
        ["Mt2", "Mt3", "Mt3", "Mbase"],
        ["Mt0"],
        ["Mbase"],
        ["Mref", "Mt4", "Mt4", "dummy"],
    ]),
    ("trim switches", 6.0, [
        chain("Ms0", "Ms1"),
        chain("Ms2"),
        chain("Ms3", "Msb"),
        chain("Ms4", "Men"),
    ]),
    # Preset switch and the dummy-node buffer
    ("preset nmos", 6.0, [
        chain("Mpre_inv_n"), chain("Mmx_cn", "Mmx_pn"), chain("Mps_n"),
    ]),
    ("preset pmos", 6.0, [
        chain("Mpre_inv_p"), chain("Mmx_cp", "Mmx_pp"), chain("Mps_p"),
    ]),
    ("buffer nmos", 10.0, [
        chain("Mcb_n", "Mbn_tail"),
        ["Mbn_1", "Mbn_2", "Mbn_2", "Mbn_1"],
        ["Mbp_m1", "Mbp_m2", "Mbp_m2", "Mbp_m1"],
        chain("Msh"),
        ["Rc"],
    ]),
    ("buffer pmos", 6.0, [
        ["Mbn_m1", "Mbn_m2", "Mbn_m2", "Mbn_m1"],
        ["Mbp_1", "Mbp_2", "Mbp_2", "Mbp_1"],
    ]),
]

# Capacitor column beside the trunks, bottom to top. The dummy units share one
# top plate, Cs sits level with the steering rows and Cc with the buffer
CAPS = [["Cdm0", "Cdm1"], ["Cdm2", "Cdm3"], "Cs", ["Cdm4", "Cdm5"], ["Cdm6", "Cdm7"], ["Cdm8", "Cdm9"], "Cc"]
CAP_GAP = 2.0
CAP_CLEAR = 3.0       # met3 trunks keep 1.34 from capm

# Rows drawn upside down, so that the steering tails face their cascodes
FLIPPED = ["up steering", "sink cascodes"]

# Supplies and capacitor nets run in a field beside the capacitors, the
# capacitor nets last so their leads cross nothing else
FIELD = ["vdd", "vreg", "sh_z", "cs", "dummy", "vss"]
TRUNK_CLEAR = 0.50

FAST_ROWS = ["source cascodes", "up steering", "pulse pmos", "pulse nmos", "reset steering", "sink cascodes"]

# Internal nets that benches probe or set
PROBED = ["cs", "dummy", "sw_close", "g_ucs", "g_rcs"]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def read_netlist(path):
    text = Path(path).read_text()
    ports = None
    devices = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.lower().startswith(".subckt kc_pump"):
            ports = line.split()[2:]
        if not line.startswith("X"):
            continue
        words = line.split()
        params = dict(re.findall(r"(\w+)=([\d.]+)", line))
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        nodes = words[1:words.index(model)]
        devices[words[0][1:]] = {"model": model, "nodes": nodes,
                                 "w": float(params["w"]), "l": float(params["l"])}
    if ports is None:
        raise SystemExit(f"{path}: no kc_pump subcircuit")
    return ports, devices


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.drops = []     # (band, net, x, y_from)
        self.mirror = None  # y of the axis times two, for a row drawn upside down

    def rect(self, layer, x0, y0, x1, y1):
        if self.mirror is not None:
            y0, y1 = self.mirror - y0, self.mirror - y1
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def drop(self, band, net, x, y):
        if self.mirror is not None:
            row, side = band.split("/")
            band, y = f"{row}/{'down' if side == 'up' else 'up'}", self.mirror - y
        self.drops.append((band, net, x, y))

    # Contact column from diffusion or tap up to metal 1
    def contacts(self, x, y0, y1):
        count = max(1, int((y1 - y0 - 2 * DIFF_CUT - CUT) / CUT_PITCH) + 1)
        span = CUT + (count - 1) * CUT_PITCH
        first = (y0 + y1 - span) / 2 + CUT / 2
        for index in range(count):
            y = first + index * CUT_PITCH
            self.square(LICON, x, y, CUT)
            self.square(MCON, x, y, CUT)
        self.rect(LI, x - CUT / 2, first - CUT / 2 - 0.08, x + CUT / 2, first + span - CUT / 2 + 0.12)
        return first - CUT / 2 - 0.06

    def gate_pad(self, x, y_top, length, level):
        top = y_top - PAD_GAP - level * PAD_STEP
        width = max(length, PAD)
        self.rect(POLY, x - length / 2, top, x + length / 2, y_top)
        self.rect(POLY, x - width / 2, top - PAD, x + width / 2, top)
        centre = top - PAD / 2
        self.square(LICON, x, centre, CUT)
        self.rect(LI, x - CUT / 2, centre - PAD / 2, x + CUT / 2, centre + PAD / 2)
        self.square(MCON, x, centre, CUT)
        return centre + CUT / 2 + 0.06


def finger_chain(island, devices, rail):
    """Orient each finger so neighbours share a column; returns columns and gates."""
    def walk(start):
        columns, gates = [start], []
        for name in island:
            here = columns[-1]
            if name == "dummy":
                if here != rail:
                    return None
                columns.append(rail)
                gates.append((rail, None))
                continue
            drain, gate, source = devices[name]["nodes"][:3]
            if here == source:
                columns.append(drain)
            elif here == drain:
                columns.append(source)
            else:
                return None
            gates.append((gate, name))
        return columns, gates

    first = island[0]
    starts = [rail] if first == "dummy" else [devices[first]["nodes"][2], devices[first]["nodes"][0]]
    for start in starts:
        found = walk(start)
        if found:
            return found
    return None


def resolve(rows, devices):
    """Rows with every chain cut into fingers; a chain whose devices differ in
    finger width or do not share diffusion becomes one island per device."""
    resolved = []
    for name, widest, islands in rows:
        rail = {devices[n]["nodes"][3] for island in islands for n in island if n.startswith("M")}
        rail = rail.pop() if len(rail) == 1 else None
        out = []
        for island in islands:
            if not isinstance(island, Chain):
                out.append(list(island))
                continue
            counts = {n: max(1, math.ceil(devices[n]["w"] / widest - 1e-6)) for n in island}
            fingers = [n for n in island for _ in range(counts[n])]
            widths = {round(devices[n]["w"] / counts[n], 4) for n in island}
            lengths = {devices[n]["l"] for n in island}
            models = {devices[n]["model"] for n in island}
            if len(widths) == len(lengths) == len(models) == 1 and finger_chain(fingers, devices, rail):
                out.append(fingers)
            else:
                out += [[n] * counts[n] for n in island]
        resolved.append((name, out))
    return resolved


def draw_resistor(drawing, device, x, y0, up, down):
    width, length = device["w"], device["l"]
    head = 2.16
    top_net, bottom_net = device["nodes"][0], device["nodes"][1]
    x_mid = x + 0.75
    y_body0 = y0 + head
    y_body1 = y_body0 + length
    y_top = y_body1 + head
    drawing.rect(POLY, x_mid - width / 2, y0, x_mid + width / 2, y_top)
    drawing.rect(POLYRES, x_mid - width / 2, y_body0, x_mid + width / 2, y_body1)
    drawing.rect(NPC, x_mid - width / 2 - 0.095, y0 - 0.2, x_mid + width / 2 + 0.095, y_top + 0.095)
    drawing.rect(RPM, x_mid - 0.635, y0 - 0.2, x_mid + 0.635, y_top + 0.2)
    drawing.rect(PSDM, x_mid - 0.75, y0 - 0.4, x_mid + 0.75, y_top + 0.7)
    for lo, hi, net, band in ((y_body1, y_top, top_net, up), (y0, y_body0, bottom_net, down)):
        drawing.rect(LICON, x_mid - 0.095, lo + (hi - lo - 2.0) / 2 + (0.08 if band == down else -0.08),
                     x_mid + 0.095, lo + (hi - lo + 2.0) / 2 + (0.08 if band == down else -0.08))
        drawing.rect(LI, x_mid - width / 2, lo, x_mid + width / 2, hi)
        mcons = int((hi - lo - 0.4) / CUT_PITCH) + 1
        for index in range(mcons):
            drawing.square(MCON, x_mid, lo + 0.2 + CUT / 2 + index * CUT_PITCH, CUT)
        drawing.rect(MET1, x_mid - M1_STRIP / 2, lo + 0.1, x_mid + M1_STRIP / 2, hi - 0.1)
        drawing.drop(band, net, x_mid, hi - 0.15 if band == up else lo + 0.15)
    return 1.5, y_top - y0 + 0.4


def draw_row(drawing, name, islands, devices, counts, x0, y0):
    """Islands along one row; returns the row's height above y0 and its right edge."""
    models = {devices[n]["model"] for island in islands for n in island if n in devices and n.startswith("M")}
    pmos = all("pfet" in m for m in models)
    if not pmos and not all("nfet" in m for m in models):
        raise SystemExit(f"row {name} mixes device types")
    bodies = {devices[n]["nodes"][3] for island in islands for n in island if n.startswith("M")}
    if len(bodies) != 1:
        raise SystemExit(f"row {name} has bodies {sorted(bodies)}")
    rail = bodies.pop()
    implant, tap_implant = (PSDM, NSDM) if pmos else (NSDM, PSDM)
    up, down = f"{name}/up", f"{name}/down"

    # Body tap at the row's start
    x = x0
    drawing.rect(TAP, x, y0, x + TAP_WIDTH, y0 + TAP_HEIGHT)
    drawing.rect(tap_implant, x - IMPLANT, y0 - IMPLANT, x + TAP_WIDTH + IMPLANT, y0 + TAP_HEIGHT + IMPLANT)
    bottom = drawing.contacts(x + TAP_WIDTH / 2, y0, y0 + TAP_HEIGHT)
    drawing.drop(up, rail, x + TAP_WIDTH / 2, bottom)
    x += TAP_WIDTH + ISLAND_GAP
    height = TAP_HEIGHT
    tallest = 0.0

    for island in islands:
        if island[0].startswith("R"):
            width, tall = draw_resistor(drawing, devices[island[0]], x + 0.5, y0, up, down)
            x += width + 0.5 + ISLAND_GAP + 0.5
            height = max(height, tall)
            continue
        real = [n for n in island if n != "dummy"]
        model = {devices[n]["model"] for n in real}
        lengths = {devices[n]["l"] for n in real}
        widths = {round(devices[n]["w"] / counts[n], 4) for n in real}
        if len(model) != 1 or len(lengths) != 1 or len(widths) != 1:
            raise SystemExit(f"island {island} mixes models, lengths or finger widths")
        model, length, width = model.pop(), lengths.pop(), widths.pop()
        chained = finger_chain(island, devices, rail)
        if chained is None:
            raise SystemExit(f"island {island} does not chain through shared diffusion")
        columns, gates = chained

        x_start = x
        pitch = SD + length
        y1 = y0 + width
        for index, net in enumerate(columns):
            x_col = x + SD / 2 + index * pitch
            bottom = drawing.contacts(x_col, y0, y1)
            drawing.rect(MET1, x_col - M1_STRIP / 2, bottom, x_col + M1_STRIP / 2, y1)
            drawing.drop(up, net, x_col, bottom)
        for index, (gate, _) in enumerate(gates):
            x_gate = x + SD + index * pitch + length / 2
            drawing.rect(POLY, x_gate - length / 2, y0, x_gate + length / 2, y1 + POLY_END)
            top = drawing.gate_pad(x_gate, y0, length, index % 2)
            drawing.drop(down, gate, x_gate, top)
        x_end = x + len(columns) * SD + len(gates) * length
        drawing.rect(DIFF, x_start, y0, x_end, y1)
        drawing.rect(implant, x_start - IMPLANT, y0 - IMPLANT, x_end + IMPLANT, y1 + IMPLANT)
        if model.endswith("_lvt"):
            drawing.rect(LVTN, x_start - LVT_EDGE, y0 - LVT_EDGE, x_end + LVT_EDGE, y1 + LVT_EDGE)
        x = x_end + ISLAND_GAP
        height = max(height, width)
        tallest = max(tallest, width)

    # Tap stripes, fed from the start tap, keep every diffusion within the 15 um
    # of the latch-up rules: one along the top, and one below the gate pads
    # where the fingers are too tall for the top one to reach
    stripes = [y0 + height + STRIPE_GAP]
    if tallest > ONE_STRIPE:
        stripes.append(y0 - STRIPE_DROP - STRIPE)
    low, high = min(stripes + [y0]), max(stripes) + STRIPE
    drawing.rect(TAP, x0, low, x0 + TAP_WIDTH, high)
    drawing.rect(tap_implant, x0 - IMPLANT, y0 + TAP_HEIGHT, x0 + TAP_WIDTH + IMPLANT, max(stripes))
    if low < y0:
        drawing.rect(tap_implant, x0 - IMPLANT, low + STRIPE, x0 + TAP_WIDTH + IMPLANT, y0)
    for stripe in stripes:
        drawing.rect(TAP, x0, stripe, x - ISLAND_GAP, stripe + STRIPE)
        drawing.rect(tap_implant, x0 - IMPLANT, stripe - IMPLANT, x - ISLAND_GAP + IMPLANT, stripe + STRIPE + IMPLANT)
        x_cut = x0 + TAP_WIDTH / 2
        while x_cut < x - ISLAND_GAP - CUT:
            drawing.square(LICON, x_cut, stripe + STRIPE / 2, CUT)
            drawing.rect(LI, x_cut - PAD / 2, stripe + STRIPE / 2 - CUT / 2, x_cut + PAD / 2, stripe + STRIPE / 2 + CUT / 2)
            x_cut += STRIPE_CUTS
    height = high - y0

    drawing.rect(NPC, x0, y0 - PAD_GAP - PAD_STEP - PAD - 0.1, x, y0 - 0.1)
    if pmos:
        drawing.rect(NWELL, x0 - WELL, low - WELL, x - ISLAND_GAP + WELL, high + WELL)
    return height, x


def build(netlist_path, out_path):
    global gdstk
    import gdstk

    ports, devices = read_netlist(netlist_path)
    for name, _, islands in ROWS:
        for island in islands:
            unknown = [n for n in island if n != "dummy" and n not in devices]
            if unknown:
                raise SystemExit(f"floorplan and netlist differ: unknown {unknown} in row {name}")
    rows = resolve(ROWS, devices)
    counts = Counter(n for _, islands in rows for island in islands for n in island)

    placed = [n for _, islands in rows for island in islands for n in island if n != "dummy"]
    caps = [c for entry in CAPS for c in (entry if isinstance(entry, list) else [entry])]
    missing = sorted(set(devices) - set(placed) - set(caps))
    unknown = sorted(set(placed + caps) - set(devices))
    if missing or unknown:
        raise SystemExit(f"floorplan and netlist differ: missing {missing}, unknown {unknown}")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("kc_pump")
    drawing = Drawing(cell)

    # Device rows, right-aligned on the trunks. A first pass at y = 0 finds
    # their columns, and the bands are sized once the straps are packed
    widths, heights = {}, {}
    for name, islands in rows:
        heights[name], widths[name] = draw_row(Drawing(gdstk.Cell("probe")), name, islands, devices, counts, 0.0, 0.0)
    right = max(widths.values())
    drops = []
    for name, islands in rows:
        probe = Drawing(gdstk.Cell("probe"))
        if name in FLIPPED:
            probe.mirror = heights[name]
        draw_row(probe, name, islands, devices, counts, right - widths[name], 0.0)
        drops += probe.drops
    order = {}
    for index, (name, _) in enumerate(rows):
        order[f"{name}/down"] = 2 * index
        order[f"{name}/up"] = 2 * index + 1

    # Trunks for nets that reach more than one band. A net of the pulse path
    # takes the free track nearest the middle of its own columns, every other
    # track only, so that its straps stay short and its neighbours apart. The
    # tracks are counted from the rows' right edge, so a change in a bias row
    # moves none of them. The rest run in a field beside the capacitors
    bands_of = {}
    columns = {}
    for band, net, x, _ in drops:
        bands_of.setdefault(net, set()).add(band)
        columns.setdefault(net, []).append(x)
    shared = [n for n in bands_of if len(bands_of[n]) > 1 and n not in FIELD]
    fast = [n for n in shared if all(band.split("/")[0] in FAST_ROWS for band in bands_of[n])]
    track_count = int((right - TRACK_INSET) / FAST_PITCH)
    tracks = {}
    x_trunk = {}
    for net in fast:
        low = min(order[band] for band in bands_of[net])
        high = max(order[band] for band in bands_of[net])
        want = (right - TRACK_INSET - sum(columns[net]) / len(columns[net])) / FAST_PITCH
        for index in sorted(range(1, track_count + 1), key=lambda k: abs(k - want)):
            if all(high < a or low > b for a, b in tracks.get(index, [])):
                tracks.setdefault(index, []).append((low, high))
                x_trunk[net] = right - TRACK_INSET - index * FAST_PITCH
                break
        else:
            raise SystemExit(f"no free trunk track for {net}")
    for index, net in enumerate([n for n in shared if n not in fast] + FIELD):
        x_trunk[net] = right + 2.0 + index * TRUNK_PITCH

    # Straps out to the trunks, packed into levels where they do not overlap
    spans = {}
    for band, net, x, _ in drops:
        low, high = spans.get((band, net), (x, x))
        if net in x_trunk:
            low, high = min(low, x_trunk[net]), max(high, x_trunk[net])
        spans[(band, net)] = (min(low, x), max(high, x))
    level_of = {}
    level_count = {}
    for band in order:
        ends = []
        for (low, high), net in sorted((span, net) for (b, net), span in spans.items() if b == band):
            level = next((k for k, end in enumerate(ends) if end + STRAP_SPACE < low), len(ends))
            if level == len(ends):
                ends.append(high)
            ends[level] = high
            level_of[(band, net)] = level
        level_count[band] = len(ends)

    # Rows at their final heights
    strap_y = {}
    y = 0.0
    for name, islands in rows:
        gate_side, contact_side = 1.6, 0.8
        below, above = (contact_side, gate_side) if name in FLIPPED else (gate_side, contact_side)
        y += level_count[f"{name}/down"] * STRAP_PITCH + below
        if name in FLIPPED:
            drawing.mirror = 2 * y + heights[name]
        height, _ = draw_row(drawing, name, islands, devices, counts, right - widths[name], y)
        drawing.mirror = None
        for band, first, sign in ((f"{name}/down", y - below, -1), (f"{name}/up", y + height + above, 1)):
            for (b, net), level in level_of.items():
                if b == band:
                    strap_y[(band, net)] = first + sign * level * STRAP_PITCH
        y += height + above + level_count[f"{name}/up"] * STRAP_PITCH + ROW_GAP

    # Vertical drops onto their straps
    for band, net, x, y_from in drawing.drops:
        y_strap = strap_y[(band, net)]
        if band.endswith("/up"):
            drawing.rect(MET1, x - M1_STRIP / 2, y_from, x + M1_STRIP / 2, y_strap + STRAP / 2)
        else:
            drawing.rect(MET1, x - M1_STRIP / 2, y_strap - STRAP / 2, x + M1_STRIP / 2, y_from)
        drawing.square(VIA1, x, y_strap, VIA1_SIZE)

    # Straps and their vias onto the trunks
    trunk_ys = {}
    for (band, net), (low, high) in spans.items():
        y_strap = strap_y[(band, net)]
        if net in x_trunk:
            drawing.square(VIA2, x_trunk[net], y_strap, VIA2_SIZE)
            trunk_ys.setdefault(net, []).append(y_strap)
        drawing.rect(MET2, low - 0.4, y_strap - STRAP / 2, high + 0.4, y_strap + STRAP / 2)

    # Capacitor column
    x_cap = x_trunk["vss"] + TRUNK / 2 + CAP_CLEAR
    y_cap = 0.0
    dummy_plates = []
    for entry in CAPS:
        names = entry if isinstance(entry, list) else [entry]
        x_unit = x_cap
        tallest = 0.0
        for name in names:
            device = devices[name]
            top_net, bottom_net = device["nodes"][:2]
            if bottom_net != "vss":
                raise SystemExit(f"{name}: bottom plate on {bottom_net}, the column's plate is vss")
            w, l = device["w"], device["l"]
            drawing.rect(CAPM, x_unit, y_cap, x_unit + w, y_cap + l)
            drawing.rect(MET4, x_unit + 0.2, y_cap + 0.2, x_unit + w - 0.2, y_cap + l - 0.2)
            vias = int((w - 0.8) / 1.0) + 1
            for i in range(vias):
                for j in range(int((l - 0.8) / 1.0) + 1):
                    drawing.square(VIA3, x_unit + 0.5 + i * 1.0, y_cap + 0.5 + j * 1.0, VIA3_SIZE)
            if top_net == "dummy":
                dummy_plates.append((x_unit, y_cap, w, l))
            else:
                lead_y = y_cap + l / 2
                drawing.rect(MET4, x_trunk[top_net] - 0.5, lead_y - 0.5, x_unit + 0.5, lead_y + 0.5)
                drawing.square(VIA3, x_trunk[top_net], lead_y, VIA3_SIZE)
                trunk_ys.setdefault(top_net, []).append(lead_y)
            x_unit += w + CAP_GAP
            tallest = max(tallest, l)
        y_cap += tallest + CAP_GAP
    cap_right = max(x + w for x, _, w, _ in dummy_plates) if dummy_plates else x_cap
    drawing.rect(MET3, x_trunk["vss"] - TRUNK / 2, -1.0, cap_right + 1.0, y_cap - CAP_GAP + 1.0)
    trunk_ys.setdefault("vss", []).extend([-1.0, y_cap - CAP_GAP + 1.0])

    # Dummy plates joined on metal 4, one lead to the trunk
    if dummy_plates:
        low = min(p[1] for p in dummy_plates)
        high = max(p[1] + p[3] for p in dummy_plates)
        for x, y_unit, w, l in dummy_plates:
            drawing.rect(MET4, x + 0.2, y_unit + l / 2 - 1.0, cap_right - 0.2, y_unit + l / 2 + 1.0)
        # The bar that joins the pairs runs over the right-hand units, clear of Cs
        x_first = min(p[0] for p in dummy_plates)
        x_bar = max(p[0] for p in dummy_plates) + w / 2
        drawing.rect(MET4, x_bar - 1.0, low + 0.2, x_bar + 1.0, high - 0.2)
        for y_unit in {p[1] for p in dummy_plates}:
            lead_y = y_unit + dummy_plates[0][3] / 2
            drawing.rect(MET4, x_trunk["dummy"] - 0.5, lead_y - 0.5, x_first + 0.5, lead_y + 0.5)
            drawing.square(VIA3, x_trunk["dummy"], lead_y, VIA3_SIZE)
            trunk_ys.setdefault("dummy", []).append(lead_y)

    # Trunks
    for net, ys in trunk_ys.items():
        x = x_trunk[net]
        drawing.rect(MET3, x - TRUNK / 2, min(ys) - 0.3, x + TRUNK / 2, max(ys) + 0.3)

    # Port and probe labels, ports in the schematic's order. A port that no
    # device uses, as in a planted fault that cuts a gate off its port, gets a
    # pin of its own below the cell, so that LVS still finds every port
    (x_low, y_low), _ = cell.bounding_box()
    loose = 0
    for net in ports + PROBED:
        if net in trunk_ys:
            x = x_trunk[net]
            cell.add(gdstk.Label(net, (x, snap(sum(trunk_ys[net]) / len(trunk_ys[net]))),
                                 layer=TEXT[MET3][0], texttype=TEXT[MET3][1]))
            continue
        keys = [key for key in spans if key[1] == net]
        if not keys and net in ports:
            x = x_low + 1.0 + 3.0 * loose
            drawing.rect(MET2, x - 0.5, y_low - 3.5, x + 0.5, y_low - 2.5)
            cell.add(gdstk.Label(net, (snap(x), snap(y_low - 3.0)), layer=TEXT[MET2][0], texttype=TEXT[MET2][1]))
            print(f"port {net} reaches no device and is drawn as a pin alone")
            loose += 1
            continue
        if not keys:
            raise SystemExit(f"probed net {net} is not drawn")
        band, _ = keys[0]
        low, _ = spans[keys[0]]
        cell.add(gdstk.Label(net, (snap(low), snap(strap_y[keys[0]])),
                             layer=TEXT[MET2][0], texttype=TEXT[MET2][1]))

    out_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out_path))
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    fingers = sum(count for name, count in counts.items() if not name.startswith("R"))
    print(f"{out_path}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(devices)} devices in {fingers} fingers")


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

# KLayout's module lives in another Python ($PYTHON_EXE), so this part imports
# nothing from gdstk and runs there on its own
def render(gds_path, png_path, height=640):
    import klayout.db as db
    import klayout.lay as lay

    layout = db.Layout()
    layout.read(str(gds_path))
    box = layout.top_cell().dbbox()
    width = int(height * box.width() / box.height())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds_path), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png_path), width, height)
    print(f"{png_path}: {width} x {height} pixels from {gds_path}")


def main():
    parser = argparse.ArgumentParser(description="Draw kc_pump, or render its GDS as a picture")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "kc_pump.gds"))
    parser.add_argument("--render", metavar="PNG", help="render the GDS given by --out instead of drawing it")
    args = parser.parse_args()
    if args.render:
        render(args.out, args.render)
    else:
        build(args.netlist, Path(args.out))


if __name__ == "__main__":
    main()
