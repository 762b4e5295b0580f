#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lo_core.py  gdstk layout of the LO core
# ---------------------------------------------------------------------------
import sys

import gdstk

# ---------------------------------------------------------------------------
# Sizes, as in circuit/lo_core.spice and its subcircuits
# ---------------------------------------------------------------------------
STAGES = [
    dict(wpair=16, nfpair=4, ntail=21, lload=4.5, nbleed=2),
    dict(wpair=20, nfpair=5, ntail=40, lload=3.4, nbleed=1),
]
PAIR_L    = 0.15
TAIL_W    = 2.0
TAIL_L    = 0.3
LOAD_W    = 2.85
NEUTRAL_W = 2.35
UNIT_R_W  = 1.41
UNIT_R_L  = 3.13
UNIT_C    = 5.56
BIAS_R_W  = 1.41
CAPS      = dict(pin=22.0, trap=14.0, couple=27.0, decouple=32.25)
BIAS_R    = dict(bias=8.0, cm_top=8.76, cm_bottom=30.4)

# ---------------------------------------------------------------------------
# Layers and drawing rules
# ---------------------------------------------------------------------------
LAYER = {
    "diff": (65, 20), "tap":  (65, 44), "poly": (66, 20), "licon":   (66, 44),
    "li":   (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1":    (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3":    (70, 44),
    "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc":     (95, 20),
    "rpm":  (86, 20), "capm": (89, 44), "polyres": (66, 13),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUT = {  # cut up from each metal: layer, size, space
    "li":   ("mcon", 0.17, 0.19),
    "met1": ("via1", 0.15, 0.17),
    "met2": ("via2", 0.20, 0.20),
    "met3": ("via3", 0.20, 0.20),
}
GRID        = 0.005
SD          = 0.29   # source or drain strip
BREAK       = 0.6    # diffusion gap where neighbouring columns differ
BUS_W       = 0.3
BUS_PITCH   = 0.8
MIM_GAP     = 1.6    # capm to capm on another plate, and to foreign metal 3
RISER_PITCH = 2.0    # signal to signal, with a shield between
RES_HEAD    = 2.08   # head past the body marker, so Magic sees its 2.16 um contact
RES_GAP     = 1.3


def snap(value):
    return round(value / GRID) * GRID


# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------
class Layout:
    def __init__(self, name):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def label(self, layer, x, y, text):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[layer][0], texttype=5))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        pitch = size + space
        nx = int((x1 - x0 + space) / pitch + 1e-6)
        ny = int((y1 - y0 + space) / pitch + 1e-6)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {layer} at {x0:.3f}, {y0:.3f}")
        sx = snap(x0 + (x1 - x0 - nx * pitch + space) / 2)
        sy = snap(y0 + (y1 - y0 - ny * pitch + space) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, sx + i * pitch, sy + j * pitch,
                          sx + i * pitch + size, sy + j * pitch + size)

    def stack(self, x0, y0, x1, y1, bottom, top, margin=0.1):
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in levels:
            self.rect(metal, x0, y0, x1, y1)
        for metal in levels[:-1]:
            layer, size, space = CUT[metal]
            self.cuts(layer, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)

    def via_at(self, x, y, bottom, top, half=0.25):
        self.stack(x - half, y - half, x + half, y + half, bottom, top)

    def write(self, path):
        self.lib.write_gds(path)


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
def mos_row(lay, x0, y0, fingers, width, length, nets):
    """nfet fingers from x0 to the right. fingers holds (device, drain side),
    nets maps a device to (drain, source). Returns the columns as (x, net),
    the gates as (x, device, x of their drain) and the right end."""
    columns, gates, segments = [], [], []
    x, previous = x0, None
    for device, side in fingers:
        drain, source = nets[device]
        left, right = (drain, source) if side == "L" else (source, drain)
        if previous != left:
            if previous is not None:
                x += BREAK
            segments.append([x, None])
            columns.append((x + SD / 2, left))
            x += SD
        gates.append((x, device, x - SD / 2 if side == "L" else x + length + SD / 2))
        x += length
        columns.append((x + SD / 2, right))
        x += SD
        segments[-1][1] = x
        previous = right

    for start, end in segments:
        lay.rect("diff", start, y0, end, y0 + width)
    for gx, _, _ in gates:
        lay.rect("poly", gx, y0 - 0.13, gx + length, y0 + width + 0.13)
    for cx, _ in columns:
        diff_contacts(lay, cx, y0, y0 + width)
    lay.rect("nsdm", x0 - 0.125, y0 - 0.125, x + 0.125, y0 + width + 0.125)
    return columns, gates, x


def row_width(fingers, nets, length):
    width, previous = 0.0, None
    for device, side in fingers:
        drain, source = nets[device]
        left, right = (drain, source) if side == "L" else (source, drain)
        if previous != left:
            width += (BREAK if previous is not None else 0) + SD
        width += length + SD
        previous = right
    return width


def diff_contacts(lay, cx, y0, y1):
    n = int((y1 - y0 - 0.12 + 0.17) / 0.34 + 1e-6)
    start = snap((y0 + y1) / 2 - (n * 0.34 - 0.17) / 2)
    for i in range(n):
        lay.rect("licon", cx - 0.085, start + i * 0.34, cx + 0.085, start + i * 0.34 + 0.17)
    lay.rect("li", cx - 0.085, min(start - 0.08, y0), cx + 0.085, max(start + n * 0.34 - 0.09, y1))
    m = int((y1 - y0 - 0.12 + 0.19) / 0.36 + 1e-6)
    first = snap((y0 + y1) / 2 - (m * 0.36 - 0.19) / 2)
    for i in range(m):
        lay.rect("mcon", cx - 0.085, first + i * 0.36, cx + 0.085, first + i * 0.36 + 0.17)
    lay.rect("met1", cx - 0.115, first - 0.06, cx + 0.115, first + m * 0.36 - 0.13)


def poly_contact(lay, cx, cy):
    lay.rect("poly", cx - 0.165, cy - 0.165, cx + 0.165, cy + 0.165)
    lay.rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    lay.rect("npc", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
    lay.rect("li", cx - 0.175, cy - 0.085, cx + 0.175, cy + 0.085)
    lay.rect("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    lay.rect("met1", cx - 0.145, cy - 0.145, cx + 0.145, cy + 0.145)


def res_high_po(lay, x, y, w, length, horizontal=False):
    """res_high_po with its body from (x, y), upwards or to the right.
    Returns the metal-1 pads of the two heads, low end first."""
    shapes = []

    def add(layer, x0, y0, x1, y1):
        shapes.append((layer, x0, y0, x1, y1))

    # body and implants
    add("poly", 0, -RES_HEAD, w, length + RES_HEAD)
    add("polyres", 0, 0, w, length)
    add("rpm", -0.2, -RES_HEAD - 0.2, w + 0.2, length + RES_HEAD + 0.2)
    add("psdm", -0.11, -RES_HEAD - 0.11, w + 0.11, length + RES_HEAD + 0.11)
    add("npc", -0.095, -RES_HEAD - 0.095, w + 0.095, length + RES_HEAD + 0.095)

    # heads: 0.19 x 2.0 contact slots, li, mcon array and metal 1
    slots = int((w - 0.16 + 0.52) / 0.71 + 1e-6)
    first = (w - (slots * 0.71 - 0.52)) / 2
    last = first + slots * 0.71 - 0.52
    pads = []
    for y0, y1 in ((-2.0, 0.0), (length, length + 2.0)):
        for i in range(slots):
            add("licon", first + i * 0.71, y0, first + i * 0.71 + 0.19, y1)
        add("li", first - 0.08, y0 - 0.08, last + 0.08, y1 + 0.08)
        mx = int((last - first + 0.23) / 0.36 + 1e-6)
        my = int((y1 - y0 - 0.2 + 0.19) / 0.36 + 1e-6)
        sx = (first + last) / 2 - (mx * 0.36 - 0.19) / 2
        sy = (y0 + y1) / 2 - (my * 0.36 - 0.19) / 2
        for i in range(mx):
            for j in range(my):
                add("mcon", sx + i * 0.36, sy + j * 0.36, sx + i * 0.36 + 0.17, sy + j * 0.36 + 0.17)
        add("met1", sx - 0.06, sy - 0.06, sx + mx * 0.36 - 0.13, sy + my * 0.36 - 0.13)
        pads.append(shapes[-1][1:])

    def place(x0, y0, x1, y1):
        if horizontal:
            return (x + y0, y + x0, x + y1, y + x1)
        return (x + x0, y + y0, x + x1, y + y1)

    for layer, *box in shapes:
        lay.rect(layer, *place(*box))
    return [place(*box) for box in pads]


def mim(lay, x, y, w, length):
    """cap_mim_m3_1 with its bottom plate on metal 3 and top plate on metal 4."""
    lay.rect("capm", x, y, x + w, y + length)
    lay.rect("met3", x - 0.14, y - 0.14, x + w + 0.14, y + length + 0.14)
    lay.rect("met4", x, y, x + w, y + length)
    lay.cuts("via3", x + 0.14, y + 0.14, x + w - 0.14, y + length - 0.14, 0.2, 0.2)
    return (x, y, x + w, y + length)


def ptap(lay, x0, x1, yc, metal=True):
    lay.rect("tap", x0, yc - 0.205, x1, yc + 0.205)
    lay.rect("psdm", x0 - 0.125, yc - 0.33, x1 + 0.125, yc + 0.33)
    n = int((x1 - x0 - 0.24 + 0.17) / 0.34 + 1e-6)
    start = snap((x0 + x1) / 2 - (n * 0.34 - 0.17) / 2)
    for i in range(n):
        lay.rect("licon", start + i * 0.34, yc - 0.085, start + i * 0.34 + 0.17, yc + 0.085)
    lay.rect("li", x0, yc - 0.085, x1, yc + 0.085)
    if metal:
        m = int((x1 - x0 - 0.24 + 0.19) / 0.36 + 1e-6)
        first = snap((x0 + x1) / 2 - (m * 0.36 - 0.19) / 2)
        for i in range(m):
            lay.rect("mcon", first + i * 0.36, yc - 0.085, first + i * 0.36 + 0.17, yc + 0.085)
        lay.rect("met1", first - 0.06, yc - 0.3, first + m * 0.36 - 0.13, yc + 0.3)


def tap_ends(lay, x0, x1, yc, reach):
    """Metal 1 from both ends of an li-only tap strip out to +-reach."""
    for xa, xb in ((x0 + 0.12, x0 + 0.72), (x1 - 0.72, x1 - 0.12)):
        lay.cuts("mcon", xa, yc - 0.085, xb, yc + 0.085, 0.17, 0.19)
    lay.rect("met1", -reach, yc - 0.15, x0 + 0.78, yc + 0.15)
    lay.rect("met1", x1 - 0.78, yc - 0.15, reach, yc + 0.15)


# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------
class Frame:
    """Supply spines on metal 2 at both sides, VSS inside and VDD outside."""

    def __init__(self, inner):
        self.vss   = (inner, inner + 1.4)
        self.vdd   = (inner + 2.0, inner + 3.0)
        self.vss_x = inner + 0.7
        self.vdd_x = inner + 2.5


def bus_stack(lay, y0, nets, half, frame):
    """Metal-2 buses from y0 up, each between two VSS shields. Signals span
    +-half and the shields reach the spines. Returns (rows, shield rows)."""
    rows, shields = {}, []
    y = y0
    for net in ["VSS"] + [n for net in nets for n in (net, "VSS")]:
        if net == "VSS":
            lay.rect("met2", -frame.vss[1], y - BUS_W / 2, frame.vss[1], y + BUS_W / 2)
            shields.append(y)
        else:
            lay.rect("met2", -half, y - BUS_W / 2, half, y + BUS_W / 2)
            rows[net] = y
        y += BUS_PITCH
    return rows, shields


def drop(lay, x, y_from, y_bus, width=0.23):
    """Metal-1 run from y_from onto the metal-2 bus at y_bus."""
    lay.rect("met1", x - width / 2, y_from, x + width / 2, y_bus)
    lay.rect("met1", x - 0.145, y_bus - 0.16, x + 0.145, y_bus + 0.16)
    lay.rect("via1", x - 0.075, y_bus - 0.075, x + 0.075, y_bus + 0.075)


def clear_spot(x0, x1, taken):
    """The x in [x0, x1] farthest from the runs already at the x in taken."""
    spots = [snap(x0 + k * 0.05) for k in range(int((x1 - x0) / 0.05) + 1)]
    middle = (x0 + x1) / 2
    return max(spots, key=lambda x: min([abs(x - t) for t in taken] + [9.0]) - 0.01 * abs(x - middle))


def risers(lay, nets, lower, upper):
    """Metal-3 risers about x = 0 between two bus stacks, shielded by VSS."""
    order = ["VSS"] + [n for net in nets for n in (net, "VSS")]
    middle = (len(order) - 1) / 2
    y0, y1 = lower[1][0], upper[1][-1]
    for i, net in enumerate(order):
        x = (i - middle) * RISER_PITCH / 2
        width = 0.3 if net == "VSS" else 0.4
        lay.rect("met3", x - width / 2, y0 - 0.2, x + width / 2, y1 + 0.2)
        if net == "VSS":
            for y in (y0, y1):
                lay.via_at(x, y, "met2", "met3", half=0.2)
        else:
            for rows, _ in (lower, upper):
                lay.via_at(x, rows[net], "met2", "met3", half=0.2)


def mirror_units(counts, centre_order=None):
    """Units in mirror order: left half from the outside in, centre, right half.
    A label with an odd count puts one unit in the centre, in centre_order."""
    remaining = {label: n // 2 for label, n in counts.items()}
    half = []
    while any(remaining.values()):
        for label in counts:
            if remaining[label]:
                half.append(label)
                remaining[label] -= 1
    centre = [label for label in (centre_order or counts) if counts[label] % 2]
    return half, centre, half[::-1]


def finger_pairs(labels):
    return [f for label in labels for f in ((label, "R"), (label, "L"))]


def unit_fingers(label, count, side):
    """count fingers of one device: pairs on a shared drain, and a last
    single one with its drain on the given side."""
    return finger_pairs([label] * (count // 2)) + ([(label, side)] if count % 2 else [])


# ---------------------------------------------------------------------------
# Limiter stage: I and Q interleaved on one centroid
# ---------------------------------------------------------------------------
def limiter_stage(lay, y0, size, nets, frame, loads, neutral=False):
    """Draws one stage from y0 up. nets maps in_ip, in_in, in_qp, in_qn and
    the same out_ keys to lo_core nets, loads gives the load order from the
    left. Returns its bus stacks and top."""
    pair_w = size["wpair"] / size["nfpair"]
    edge = frame.vss[1]
    out = {}

    # pair order
    pair_nets = {
        "IP": (nets["out_in"], "TAIL_I"), "IN": (nets["out_ip"], "TAIL_I"),
        "QP": (nets["out_qn"], "TAIL_Q"), "QN": (nets["out_qp"], "TAIL_Q"),
    }
    gate_of = {"IP": nets["in_ip"], "IN": nets["in_in"], "QP": nets["in_qp"], "QN": nets["in_qn"]}
    units = size["nfpair"] // 2
    left, centre, right = mirror_units({"IP": units, "IN": units, "QP": units, "QN": units},
                                       ["IP", "QP", "QN", "IN"])
    pair_fingers = finger_pairs(left + centre)
    if size["nfpair"] % 2:
        pair_fingers += [("IP", "R"), ("QP", "R"), ("QN", "L"), ("IN", "L")]
    pair_fingers += finger_pairs(right)
    pair_half = row_width(pair_fingers, pair_nets, PAIR_L) / 2

    # VSS rail
    rail_y = y0 + 0.3
    ptap(lay, -frame.vss[0] + 0.2, frame.vss[0] - 0.2, rail_y)
    lay.rect("met1", -edge, rail_y - 0.3, edge, rail_y + 0.3)
    for side in (-1, 1):
        lay.via_at(side * frame.vss_x, rail_y, "met1", "met2")

    # tail row, with the bias diode at the left end of stage 1
    ty = rail_y + 1.5
    tail_nets = {"I": ("TAIL_I", "VSS"), "Q": ("TAIL_Q", "VSS"), "D": ("IB_LO", "VSS")}
    units = size["ntail"] // 2
    left, centre, right = mirror_units({"I": units, "Q": units})
    fingers = ([] if neutral else [("D", "L")]) + finger_pairs(left + centre)
    if size["ntail"] % 2:
        fingers += [("I", "R"), ("Q", "L")]
    fingers += finger_pairs(right)
    tx0 = snap(-row_width(fingers, tail_nets, TAIL_L) / 2)
    columns, gates, tx1 = mos_row(lay, tx0, ty, fingers, TAIL_W, TAIL_L, tail_nets)
    lay.rect("poly", tx0 - 1.0, ty - 0.61, tx1 + 1.0, ty - 0.28)
    for gx, _, _ in gates:
        lay.rect("poly", gx, ty - 0.61, gx + TAIL_L, ty)
    bias_y = ty - 0.445
    out["bias"] = [(tx0 - 0.8, bias_y), (tx1 + 0.8, bias_y)]
    for px, py in out["bias"]:
        poly_contact(lay, px, py)

    # Tail drains and pair sources land on separate tail lines, joined by
    # metal-3 jumpers outside the risers, so that their columns never meet.
    jumper_x = max(pair_half, 2 * RISER_PITCH + 0.5) + 0.5
    tail_half = max(-tx0, tx1, jumper_x + 1.5) + 0.5
    ya = ty + TAIL_W + 0.9
    tail_low = {"TAIL_I": ya, "TAIL_Q": ya + BUS_PITCH}
    tail_high = {"TAIL_I": ya + 2.5 * BUS_PITCH, "TAIL_Q": ya + 3.5 * BUS_PITCH}
    for net in ("TAIL_I", "TAIL_Q"):
        for rows, reach in ((tail_low, tail_half), (tail_high, jumper_x + 1.5)):
            lay.rect("met2", -reach, rows[net] - BUS_W / 2, reach, rows[net] + BUS_W / 2)
    for side in (-1, 1):
        for net, offset in (("TAIL_I", 0.0), ("TAIL_Q", 0.8)):
            jx = side * (jumper_x + offset)
            lay.rect("met3", jx - 0.2, tail_low[net] - 0.2, jx + 0.2, tail_high[net] + 0.2)
            lay.via_at(jx, tail_low[net], "met2", "met3", half=0.2)
            lay.via_at(jx, tail_high[net], "met2", "met3", half=0.2)
    for cx, net in columns:
        if net == "VSS":
            lay.rect("met1", cx - 0.115, rail_y, cx + 0.115, ty + 0.5)
        elif net == "IB_LO":
            lay.rect("met1", cx - 0.115, bias_y - 0.145, cx + 0.115, ty + 0.5)
            lay.rect("met1", tx0 - 0.8, bias_y - 0.145, cx + 0.115, bias_y + 0.145)
        else:
            drop(lay, cx, ty + 0.5, tail_low[net])

    # Stage-2 neutralization caps sit over the pair, clear of the risers.
    slot = NEUTRAL_W + MIM_GAP
    first = 2 * RISER_PITCH + 0.75
    neutral_x = {"ip": -first - slot, "qn": -first, "qp": first, "in": first + slot}
    wide = max(pair_half, first + slot + NEUTRAL_W / 2 if neutral else 0) + 0.5

    # gate buses
    gate_nets = [nets["in_ip"], nets["in_qp"], nets["in_qn"], nets["in_in"]]
    gate_stack = bus_stack(lay, tail_high["TAIL_Q"] + BUS_PITCH, gate_nets, wide, frame)
    out["gate"] = gate_stack

    # pair, each drain's gates strapped under the row
    py = gate_stack[1][-1] + 1.0
    pcols, pgates, _ = mos_row(lay, snap(-pair_half), py, pair_fingers, pair_w, PAIR_L, pair_nets)
    straps = {}
    for gx, device, dx in pgates:
        straps.setdefault(dx, []).append((gx, device))
    for cx, strap in straps.items():
        x0 = min(min(g for g, _ in strap), cx - 0.165)
        x1 = max(max(g for g, _ in strap) + PAIR_L, cx + 0.165)
        lay.rect("poly", x0, py - 0.61, x1, py - 0.28)
        for g, _ in strap:
            lay.rect("poly", g, py - 0.61, g + PAIR_L, py)
        lay.rect("licon", cx - 0.085, py - 0.53, cx + 0.085, py - 0.36)
        lay.rect("npc", cx - 0.185, py - 0.63, cx + 0.185, py - 0.26)
        lay.rect("li", cx - 0.175, py - 0.53, cx + 0.175, py - 0.36)
        lay.rect("mcon", cx - 0.085, py - 0.53, cx + 0.085, py - 0.36)
        lay.rect("met1", cx - 0.145, py - 0.59, cx + 0.145, py - 0.30)
        drop(lay, cx, py - 0.45, gate_stack[0][gate_of[strap[0][1]]], width=0.29)

    # bleeds beside the pair, I outside Q, sources on the top gate shield
    bleed_nets = {"BIP": (nets["out_ip"], "VSS"), "BQP": (nets["out_qp"], "VSS"),
                  "BQN": (nets["out_qn"], "VSS"), "BIN": (nets["out_in"], "VSS")}
    count = size["nbleed"]
    by = py + max(pair_w - TAIL_W, 0.4)
    row_top = max(py + pair_w, by + TAIL_W)
    bleeds = []
    for side, group in ((-1, unit_fingers("BIP", count, "L") + unit_fingers("BQP", count, "R")),
                        (1, unit_fingers("BQN", count, "L") + unit_fingers("BIN", count, "R"))):
        width = row_width(group, bleed_nets, TAIL_L)
        bx0 = -pair_half - 1.0 - width if side < 0 else pair_half + 1.0
        columns, gates, bx1 = mos_row(lay, bx0, by, group, TAIL_W, TAIL_L, bleed_nets)
        contact_x = bx0 - 0.8 if side < 0 else bx1 + 0.8
        lay.rect("poly", min(contact_x, bx0) - 0.2, by - 0.61, max(contact_x, bx1) + 0.2, by - 0.28)
        for gx, _, _ in gates:
            lay.rect("poly", gx, by - 0.61, gx + TAIL_L, by)
        poly_contact(lay, contact_x, by - 0.445)
        out["bias"].append((contact_x, by - 0.445))
        for cx, net in columns:
            if net == "VSS":
                drop(lay, cx, by + 0.5, gate_stack[1][-1])
            else:
                bleeds.append((cx, net))

    # guard tap and output buses
    guard_y = row_top + 0.73
    ptap(lay, -frame.vss[0] + 0.3, frame.vss[0] - 0.3, guard_y, metal=False)
    tap_ends(lay, -frame.vss[0] + 0.3, frame.vss[0] - 0.3, guard_y, edge)
    for side in (-1, 1):
        lay.via_at(side * frame.vss_x, guard_y, "met1", "met2")
    inner = RISER_PITCH * 5 / 2 + 1.0
    load_x = [-inner - 2 * LOAD_W - RES_GAP, -inner - LOAD_W, inner, inner + LOAD_W + RES_GAP]
    out_half = max([wide, load_x[-1] + LOAD_W + 0.5] + [abs(cx) + 0.5 for cx, _ in bleeds])
    out_nets = [nets["out_ip"], nets["out_qp"], nets["out_qn"], nets["out_in"]]
    out_stack = bus_stack(lay, guard_y + 1.0, out_nets, out_half, frame)
    out["out"] = out_stack
    for cx, net in pcols:
        if net.startswith("TAIL"):
            drop(lay, cx, py + 0.5, tail_high[net])
        else:
            drop(lay, cx, py + pair_w - 0.5, out_stack[0][net])
    for cx, net in bleeds:
        drop(lay, cx, by + 0.5, out_stack[0][net])

    # neutralization: top plate on the input, bottom plate on the output
    if neutral:
        cy = py + 0.8
        for name, mx in neutral_x.items():
            mim(lay, mx - NEUTRAL_W / 2, cy, NEUTRAL_W, NEUTRAL_W)
            out_bus = out_stack[0][nets["out_" + name]]
            lay.rect("met3", mx - 0.25, cy + NEUTRAL_W, mx + 0.25, out_bus + 0.2)
            lay.via_at(mx, out_bus, "met2", "met3", half=0.2)
            gate_bus = gate_stack[0][nets["in_" + name]]
            lay.rect("met4", mx - 0.25, gate_bus - 0.25, mx + 0.25, cy)
            lay.via_at(mx, gate_bus, "met2", "met4")

    # loads, I outside and Q inside
    ly = out_stack[1][-1] + 1.2 + RES_HEAD
    vdd_y = ly + size["lload"] + RES_HEAD + 1.0
    drains = [cx for cx, net in pcols if not net.startswith("TAIL")] + [cx for cx, _ in bleeds]
    for name, lx in zip(loads, load_x):
        low, high = res_high_po(lay, lx, ly, LOAD_W, size["lload"])
        mx = clear_spot(low[0] + 0.3, low[2] - 0.3, drains)
        drop(lay, mx, low[1] + 0.2, out_stack[0][nets[name]], width=0.26)
        lay.rect("met1", high[0], high[1], high[2], vdd_y)
    lay.rect("met1", -frame.vdd[1], vdd_y - 0.4, frame.vdd[1], vdd_y + 0.4)
    for side in (-1, 1):
        lay.via_at(side * frame.vdd_x, vdd_y, "met1", "met2", half=0.35)
    out["top"] = vdd_y + 0.4
    return out


# ---------------------------------------------------------------------------
# The core
# ---------------------------------------------------------------------------
def build(path):
    lay = Layout("lo_core")
    pin, trap = CAPS["pin"], CAPS["trap"]
    couple, dec = CAPS["couple"], CAPS["decouple"]
    frame = Frame(dec / 2 + MIM_GAP + couple + 2.0)
    rail_y = -2.0
    plates = {}

    # pin capacitors in the middle, traps outside
    trap_y = pin - trap
    plates["pin_p"] = mim(lay, -MIM_GAP / 2 - pin, 0.0, pin, pin)
    plates["pin_n"] = mim(lay, MIM_GAP / 2, 0.0, pin, pin)
    plates["trap_p"] = mim(lay, -MIM_GAP * 1.5 - pin - trap, trap_y, trap, trap)
    plates["trap_n"] = mim(lay, MIM_GAP * 1.5 + pin, trap_y, trap, trap)
    lay.rect("met2", -frame.vss[1], rail_y - 0.7, frame.vss[1], rail_y + 0.7)
    for name, port in (("pin_p", "LO_P"), ("pin_n", "LO_N")):
        bx0, by0, bx1, _ = plates[name]
        mx = (bx0 + bx1) / 2
        lay.rect("met4", mx - 1.0, by0 - 1.4, mx + 1.0, by0)
        lay.label("met4", mx, by0 - 0.8, port)
        for vx in (mx - 6.0, mx + 6.0):
            lay.rect("met3", vx - 1.0, rail_y - 0.6, vx + 1.0, by0)
            lay.stack(vx - 0.9, rail_y - 0.6, vx + 0.9, rail_y + 0.6, "met2", "met3")
    for name, port in (("trap_p", "TRAP_P"), ("trap_n", "TRAP_N")):
        bx0, by0, bx1, _ = plates[name]
        mx = (bx0 + bx1) / 2
        lay.rect("met3", mx - 1.0, by0 - 1.4, mx + 1.0, by0)
        lay.label("met3", mx, by0 - 0.8, port)

    # coupling and decoupling capacitors
    row2_y = pin + MIM_GAP
    row2_top = row2_y + dec
    plates["dec"] = mim(lay, -dec / 2, row2_y, dec, dec)
    plates["couple_p"] = mim(lay, -dec / 2 - MIM_GAP - couple, row2_top - couple, couple, couple)
    plates["couple_n"] = mim(lay, dec / 2 + MIM_GAP, row2_top - couple, couple, couple)
    for trap_name, couple_name, port in (("trap_p", "couple_p", "LC_P"), ("trap_n", "couple_n", "LC_N")):
        tx0, _, tx1, ty1 = plates[trap_name]
        kx0, ky0, kx1, _ = plates[couple_name]
        lo, hi = max(tx0, kx0) + 0.5, min(tx1, kx1) - 0.5
        lay.rect("met4", lo, ty1, hi, ky0)
        lay.label("met4", (lo + hi) / 2, (ty1 + ky0) / 2, port)
    for name in ("pin_p", "pin_n"):
        bx0, _, bx1, by1 = plates[name]
        mx = (bx0 + bx1) / 2
        lay.rect("met3", mx - 3.0, by1, mx + 3.0, row2_y)

    # divider and input bias resistors
    strip_y = row2_top + MIM_GAP
    parts = [("cm_top", "VDD", "VCM"), ("bias", "NIN_P", "VCM"),
             ("bias", "VCM", "NIN_N"), ("cm_bottom", "VCM", "VSS")]
    total = sum(BIAS_R[kind] + 2 * RES_HEAD for kind, _, _ in parts) + 3 * RES_GAP
    bx = snap(-total / 2)
    heads = []
    for kind, left_net, right_net in parts:
        low, high = res_high_po(lay, bx + RES_HEAD, strip_y, BIAS_R_W, BIAS_R[kind], horizontal=True)
        heads += [(low, left_net), (high, right_net)]
        bx += BIAS_R[kind] + 2 * RES_HEAD + RES_GAP

    # network input buses
    r_pitch = UNIT_R_W + RES_GAP
    r_half = (8 * r_pitch - RES_GAP) / 2
    r_x = [-r_half + i * r_pitch + UNIT_R_W / 2 for i in range(8)]
    c_pitch = UNIT_C + MIM_GAP
    c_start = r_half + 1.5
    c_x = [-(c_start + (3 - i) * c_pitch + UNIT_C) for i in range(4)] + \
          [c_start + i * c_pitch for i in range(4)]
    in_y = strip_y + BIAS_R_W + 1.4
    in_half = max(total / 2, c_x[-1] + UNIT_C) + 0.5
    in_rows = {}
    for i, net in enumerate(["NIN_P", "VCM", "NIN_N"]):
        y = in_y + i * BUS_PITCH
        lay.rect("met2", -in_half, y - BUS_W / 2, in_half, y + BUS_W / 2)
        lay.label("met2", -in_half + 0.3, y, net)
        in_rows[net] = y
    for (hx0, hy0, hx1, hy1), net in heads:
        if net in in_rows:
            drop(lay, clear_spot(hx0 + 0.2, hx1 - 0.2, r_x), hy1 - 0.2, in_rows[net], width=0.3)
        elif net == "VSS":
            lay.rect("met1", hx0, hy0, frame.vss[1], hy1)
            lay.via_at(frame.vss_x, (hy0 + hy1) / 2, "met1", "met2", half=0.3)
        else:
            lay.rect("met1", -frame.vdd[1], hy0, hx1, hy1)
            lay.via_at(-frame.vdd_x, (hy0 + hy1) / 2, "met1", "met2", half=0.3)
    for name, net in (("couple_p", "NIN_P"), ("couple_n", "NIN_N")):
        kx0, _, kx1, ky1 = plates[name]
        mx = (kx0 + kx1) / 2
        lay.rect("met3", mx - 0.25, ky1, mx + 0.25, in_rows[net] + 0.25)
        lay.via_at(mx, in_rows[net], "met2", "met3")
    lay.rect("met4", -0.6, row2_top, 0.6, in_rows["VCM"] + 0.25)
    lay.via_at(0, in_rows["VCM"], "met2", "met4", half=0.3)

    # Quadrature network: resistors in the middle and capacitors outside, each
    # row in mirror order about x = 0. Capacitor top plates are on the outputs.
    c_order = ["LP_P", "HP_P", "LP_N", "HP_N"]
    r_order = ["LP_P", "LP_N", "HP_P", "HP_N"]
    output = {"LP_P": "ILIM_P", "LP_N": "ILIM_N", "HP_P": "QLIM_P", "HP_N": "QLIM_N"}
    plate = {"LP_P": "VCM", "LP_N": "VCM", "HP_P": "NIN_P", "HP_N": "NIN_N"}
    r_input = {"LP_P": "NIN_P", "LP_N": "NIN_N", "HP_P": "VCM", "HP_N": "VCM"}
    ny = in_y + 2 * BUS_PITCH + 1.9
    lim_nets = ["ILIM_P", "QLIM_P", "QLIM_N", "ILIM_N"]
    net_half = c_x[-1] + UNIT_C / 2 + 0.5
    net_stack = bus_stack(lay, ny + UNIT_C + 1.6, lim_nets, net_half, frame)
    for label, cx in zip(c_order + c_order[::-1], c_x):
        mim(lay, cx, ny, UNIT_C, UNIT_C)
        mx = cx + UNIT_C / 2
        target = net_stack[0][output[label]]
        lay.rect("met4", mx - 0.25, ny + UNIT_C, mx + 0.25, target + 0.25)
        lay.via_at(mx, target, "met2", "met4")
        lay.rect("met3", mx - 0.25, in_rows[plate[label]] - 0.25, mx + 0.25, ny)
        lay.via_at(mx, in_rows[plate[label]], "met2", "met3")
    r_body = ny + UNIT_C / 2 - UNIT_R_L / 2
    for label, mx in zip(r_order + r_order[::-1], r_x):
        low, high = res_high_po(lay, mx - UNIT_R_W / 2, r_body, UNIT_R_W, UNIT_R_L)
        drop(lay, mx, low[3] - 0.2, in_rows[r_input[label]], width=0.3)
        drop(lay, mx, high[1] + 0.2, net_stack[0][output[label]], width=0.3)
    for net in lim_nets:
        lay.label("met2", -net_half + 0.3, net_stack[0][net], net)

    # limiters
    stage1_nets = dict(in_ip="ILIM_P", in_in="ILIM_N", in_qp="QLIM_P", in_qn="QLIM_N",
                       out_ip="IMID_P", out_in="IMID_N", out_qp="QMID_P", out_qn="QMID_N")
    stage2_nets = dict(in_ip="IMID_P", in_in="IMID_N", in_qp="QMID_P", in_qn="QMID_N",
                       out_ip="LOI_P", out_in="LOI_N", out_qp="LOQ_P", out_qn="LOQ_N")
    # The load orders, the neutralization order and the network resistor order
    # make each output couple about equally to the other phase's P and N nets
    # in the extraction. Otherwise that crosstalk adds up to a degree of
    # quadrature error.
    s1 = limiter_stage(lay, net_stack[1][-1] + 1.0, STAGES[0], stage1_nets, frame,
                       ["out_ip", "out_qp", "out_qn", "out_in"])
    s2 = limiter_stage(lay, s1["top"] + 0.6, STAGES[1], stage2_nets, frame,
                       ["out_ip", "out_qn", "out_qp", "out_in"], neutral=True)
    risers(lay, lim_nets, net_stack, s1["gate"])
    risers(lay, ["IMID_P", "QMID_P", "QMID_N", "IMID_N"], s1["out"], s2["gate"])
    for stage in (s1, s2):
        for net, y in stage["out"][0].items():
            lay.label("met2", 0, y, net)

    # bias lines on metal 3
    line = frame.vss[0] - 2.0
    for side in (-1, 1):
        lx = side * line
        points = [(px, py) for px, py in s1["bias"] + s2["bias"] if px * side > 0]
        ys = [py for _, py in points]
        lay.rect("met3", lx - 0.3, min(ys) - 0.3, lx + 0.3, max(ys) + 0.3)
        for px, py in points:
            lay.rect("met1", min(px, lx), py - 0.145, max(px, lx), py + 0.145)
            lay.via_at(lx, py, "met1", "met3", half=0.3)
    lay.label("met3", -line, (s1["bias"][0][1] + s2["bias"][0][1]) / 2, "IB_LO")

    # supply spines
    top = s2["top"]
    for side in (-1, 1):
        lay.rect("met2", side * frame.vss[0], rail_y - 0.7, side * frame.vss[1], top)
        lay.rect("met2", side * frame.vdd[0], strip_y - 1.0, side * frame.vdd[1], top)
    lay.label("met2", -frame.vss_x, top - 1.0, "VSS")
    lay.label("met2", -frame.vdd_x, top - 1.0, "VDD")

    lay.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
