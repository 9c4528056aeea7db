# -----------------------------------------------------------------------------
# gm_cell.py
# gdstk layout of the transconductor cell
# -----------------------------------------------------------------------------
"""Run as `python3 layout/gm_cell.py [OUT.gds]` from the project root."""

import sys
from pathlib import Path

import gdstk

# ---- device sizes (um) -------------------------------------------------------
# Every w and l comes from the netlists, and every island, row and block below
# is placed from them. Only the fold is chosen here, as a finger count (None
# takes the netlist's nf). The devices of one entry are drawn from one unit,
# so they must agree in size. The table holds one finger's w.
ROOT = Path(__file__).resolve().parent.parent
NETLISTS = [ROOT / "cells" / name for name in ("ota.spice", "cmfb.spice", "gm_cell.spice")]
KIT = "sky130_fd_pr__"

#                    kind    instances                                                        fingers
DRAWN = {
    "pair":          ("nfet", ("XM1", "XM2"),                                                 None),
    "unit":          ("nfet", ("XT1", "XT2", "XT3", "XT4", "XTA1", "XTA2", "XTB1", "XTB2", "XD"), None),
    "load":          ("pfet", ("XL1", "XL2", "XL3", "XL4", "XDC1", "XDC2", "XDX1", "XDX2"),   None),
    "sense":         ("nfet", ("XA1", "XA2", "XB1", "XB2"),                                   None),
    "shunt_switch":  ("nfet", ("XW1", "XW2"),                                                 4),
    "tail_switch":   ("nfet", ("XE1", "XE2", "XE3", "XE4"),                                   None),
    "output_switch": ("pfet", ("XS1", "XS2"),                                                 1),
    "supply_switch": ("pfet", ("XU1", "XU2"),                                                 1),
    "series_switch": ("pfet", ("XK1", "XK2"),                                                 1),
}

# degeneration halves: segments, top node, shorting switch
HALVES = (("XR1", "SP", "XW1"), ("XR2", "SN", "XW2"))


def statements(path):
    """The netlist's lines with their continuations joined, comments and blank
    lines left out."""
    return joined(path.read_text())


def joined(text):
    """SPICE text as lines with their continuations joined, comments and blank
    lines left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def instances(paths):
    """Model, nets, w, l and nf of each kit device on the netlists' instance lines."""
    found = {}
    for path in paths:
        for line in statements(path):
            words = line.split()
            models = [k for k, word in enumerate(words) if word.lower().startswith(KIT)]
            if not words[0].upper().startswith("X") or not models:
                continue
            name, at = words[0].upper(), models[0]
            if name in found:
                raise SystemExit(f"{name} is on two instance lines, the drawing names each device once")
            try:
                sizes = {key.lower(): float(value) for key, value in
                         (word.split("=", 1) for word in words[at + 1:] if "=" in word)}
                found[name] = {"model": words[at].lower().removeprefix(KIT), "nets": words[1:at],
                               "w": sizes["w"], "l": sizes["l"], "nf": int(sizes.get("nf", 1)),
                               "file": path.name}
            except (KeyError, ValueError):
                raise SystemExit(f"{path.name}: cannot read w, l and nf of {name}") from None
    return found


def shared(found, entry, names):
    """The one model, w, l and nf of the devices drawn from an entry."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"{', '.join(missing)} not found in the netlists")

    def size(name):
        device = found[name]
        return device["model"], round(device["w"] * 1000), round(device["l"] * 1000), device["nf"]

    def told(name):
        device = found[name]
        return f"{name} ({device['file']}) {device['model']} w={device['w']:g} l={device['l']:g} nf={device['nf']}"

    for name in names[1:]:
        if size(name) != size(names[0]):
            raise SystemExit(f"{names[0]} and {name} are drawn from one {entry} entry, but the netlists "
                             f"give {told(names[0])} and {told(name)}")
    return found[names[0]]


def folded(found, entry, kind, names, fingers):
    device = shared(found, entry, names)
    if not device["model"].startswith(kind):
        raise SystemExit(f"{names[0]} is drawn as a {kind}, not {device['model']}")
    fingers = fingers or device["nf"]
    total, length = round(device["w"] * 1000), round(device["l"] * 1000)
    if total % (5 * fingers) or length % 5:
        raise SystemExit(f"{names[0]} w={device['w']:g} l={device['l']:g} in {fingers} fingers "
                         "is off the 5 nm grid")
    return {"model": device["model"], "w": total // fingers / 1000, "l": length / 1000, "fingers": fingers}


def degeneration_size(found):
    """Both halves walked from the pair's source to TAIL: one segment's size,
    the segments up to the node that XW shorts to TAIL (200 kHz) and the ones
    added after it (50 kHz)."""
    segments, counts = [], []
    for prefix, top, switch in HALVES:
        by_node = {device["nets"][0]: name for name, device in found.items()
                   if name.startswith(prefix) and device["model"].startswith("res_")}
        chain, node = [], top
        while node in by_node and len(chain) < len(by_node):
            chain.append(by_node[node])
            node = found[chain[-1]]["nets"][1]
        if node != "TAIL" or len(chain) != len(by_node):
            raise SystemExit(f"the {prefix} segments do not run in one chain from {top} to TAIL")
        shorted = set(found[switch]["nets"][0:3:2]) - {"TAIL"}
        ends = [k + 1 for k, name in enumerate(chain) if found[name]["nets"][1] in shorted]
        if len(ends) != 1:
            raise SystemExit(f"{switch} does not short one node of the {prefix} chain to TAIL")
        segments += chain
        counts.append((ends[0], len(chain) - ends[0]))
    if counts[0] != counts[1]:
        raise SystemExit(f"the halves have {counts[0]} and {counts[1]} segments at 200 kHz and added")
    device = shared(found, "degeneration", segments)
    if round(device["l"] * 1000) % 5:
        raise SystemExit(f"{segments[0]} l={device['l']:g} is off the 5 nm grid")
    return {"model": device["model"], "w": device["w"], "l": round(device["l"] * 1000) / 1000,
            "segments": counts[0][0], "added": counts[0][1]}


def device_table(paths):
    found = instances(paths)
    table = {entry: folded(found, entry, kind, names, fingers) for entry, (kind, names, fingers) in DRAWN.items()}
    table["degeneration"] = degeneration_size(found)
    return table


DEVICES = device_table(NETLISTS)
PAIR, DEGEN, UNIT, LOAD, SENSE = (DEVICES[name] for name in ("pair", "degeneration", "unit", "load", "sense"))
SHUNT, ENABLE, OUTPUT, SUPPLY, SERIES = (DEVICES[f"{name}_switch"]
                                         for name in ("shunt", "tail", "output", "supply", "series"))

# ---- GDS layers --------------------------------------------------------------
NWELL, DIFF, TAP      = (64, 20), (65, 20), (65, 44)
POLY, POLYRES, LICON  = (66, 20), (66, 13), (66, 44)
LI, MCON              = (67, 20), (67, 44)
MET1, VIA1            = (68, 20), (68, 44)
MET2, VIA2, MET3      = (69, 20), (69, 44), (70, 20)
RPM, NSDM, PSDM, NPC  = (86, 20), (93, 44), (94, 20), (95, 20)
LVTN                  = (125, 44)
LABEL                 = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# ---- rules used (nm) ---------------------------------------------------------
SD          = 290   # contacted source or drain
CUT         = 170   # licon and mcon
LICON_GAP   = 170
MCON_GAP    = 190
ISLAND      = 540   # diffusion to diffusion
WELL_GAP    = 1630  # diffusion to diffusion across a well edge
WELL_SPACE  = 1270  # well to well
TIE_GAP     = 300   # diffusion to its own well's tap
TIE         = 410
STRIPE      = 260   # met1 over a contact column, wide enough for via1
HEAD        = 235   # diffusion edge to the gate's poly contact
PAD_POLY    = 80    # poly around the contact of a gate too short to hold it
BUS         = 300   # met2 line
BUS_PITCH   = 500
GATE_BUS    = 900   # diffusion edge to the first gate line
TRUNK       = 400   # met3 line
TRUNK_PITCH = 1000
COLUMN      = 700   # lines of the degeneration's wiring channel
TAPW        = 290
CLEAR       = 600   # ring to the nearest device or line
ROW_GAP     = 300   # diffusion to the middle strap
STRAP       = 500
BLOCK_GAP   = 1500


def nm(um):
    value = round(um * 1000)
    if value % 5:
        raise SystemExit(f"{um} um is off the 5 nm grid")
    return value


class Drawing:
    def __init__(self):
        self.shapes = []
        self.labels = []
        self.buses = []    # (net, y, x0, x1) of each met2 line a trunk may drop onto
        self.straps = []   # y of each rail strap, bottom up
        self.holes = []    # room that a well of its own keeps free of the block's well
        self.polygons = []

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cuts(self, layer, x0, y0, x1, y1, gap):
        """As many square cuts as fit in the box, centred in it."""
        pitch = CUT + gap
        across = max(1, (x1 - x0 + gap) // pitch)
        along = max(1, (y1 - y0 + gap) // pitch)
        left = (x0 + x1 - across * pitch + gap) // 2 // 5 * 5
        bottom = (y0 + y1 - along * pitch + gap) // 2 // 5 * 5
        for i in range(across):
            for j in range(along):
                self.box(layer, left + i * pitch, bottom + j * pitch,
                         left + i * pitch + CUT, bottom + j * pitch + CUT)

    def via(self, layer, x, y):
        half = {VIA1: 75, VIA2: 100}[layer]
        self.box(layer, x - half, y - half, x + half, y + half)

    def bus(self, net, y, x0, x1):
        self.box(MET2, x0, y - BUS // 2, x1, y + BUS // 2)
        self.buses.append((net, y, x0, x1))

    def pad(self, net, x, y):
        """A met1 to met2 landing that the net's trunk drops onto."""
        self.via(VIA1, x, y)
        self.box(MET2, x - TRUNK // 2, y - TRUNK // 2, x + TRUNK // 2, y + TRUNK // 2)
        self.buses.append((net, y, x - TRUNK // 2, x + TRUNK // 2))


# ---- transistor rows ---------------------------------------------------------
# An island is (gate nets, source and drain nets, device), one diffusion, and
# may name a fourth net: a well of its own, tied to that net.

def fold(device, gate, outer, inner):
    """One device over its fingers, with the outer net at both ends."""
    fingers = device["fingers"]
    return [gate] * fingers, [inner if k % 2 else outer for k in range(fingers + 1)], device


def dummy(device, rail):
    return [rail] * device["fingers"], [rail] * (device["fingers"] + 1), device


def own_well(island, net):
    return (*island, net)


def span(islands, sd_nets):
    """Depth of a row from its diffusion edge: the widest island, the source
    and drain lines where a narrow device has many, or room for the ties of
    wells of their own clear of the well under the strap."""
    tallest = max(nm(island[2]["w"]) for island in islands)
    depth = max(tallest, (len(sd_nets) - 1) * BUS_PITCH + 400)
    if any(len(island) > 3 for island in islands):
        depth = max(depth, tallest + TIE_GAP + TIE + 180 + WELL_SPACE + 180 - ROW_GAP - STRAP // 2 + TAPW // 2)
    return depth


def mos_row(d, x, base, up, islands, rail, sd_nets, gate_y, gap):
    """One row of islands with its diffusion edge at `base` and its gates on
    the side that `up` names. Rail stripes run to the strap on the far side
    and need no line. Returns the y of each source and drain line."""
    model = islands[0][2]["model"]
    if any(island[2]["model"] != model for island in islands):
        raise SystemExit(f"a row holds one model, not {model} and another")
    depth = span(islands, sd_nets)
    tallest = max(nm(island[2]["w"]) for island in islands)
    sign = 1 if up else -1

    def box(layer, x0, v0, x1, v1):
        d.box(layer, x0, base + sign * v0, x1, base + sign * v1)

    def cuts(layer, x0, v0, x1, v1, gap):
        ends = sorted((base + sign * v0, base + sign * v1))
        d.cuts(layer, x0, ends[0], x1, ends[1], gap)

    bus_v = {net: (-depth // 2) // 5 * 5 + (2 * k - len(sd_nets) + 1) * BUS_PITCH // 2
             for k, net in enumerate(sd_nets)}
    strap_v = -depth - ROW_GAP - STRAP // 2
    start = x
    for gates, sds, device, *well in islands:
        w, l = nm(device["w"]), nm(device["l"])
        island = x
        fingers, stripes = [], []
        dummy = all(net == rail for net in gates + sds)
        for i, net in enumerate(sds):
            centre = x + SD // 2
            stripes.append(centre)
            box(DIFF, x, -w, x + SD, 0)
            cuts(LICON, centre - 85, -w + 120, centre + 85, -120, LICON_GAP)
            box(LI, centre - 85, -w + 40, centre + 85, -40)
            cuts(MCON, centre - 85, -w + 100, centre + 85, -100, MCON_GAP)
            if net == rail:
                box(MET1, centre - STRIPE // 2, strap_v, centre + STRIPE // 2, HEAD + CUT + 60 if dummy else -40)
            else:
                box(MET1, centre - STRIPE // 2, -depth + 40, centre + STRIPE // 2, -40)
                d.via(VIA1, centre, base + sign * bus_v[net])
            x += SD
            if i < len(gates):
                fingers.append((x, gates[i]))
                box(DIFF, x, -w, x + l, 0)
                box(POLY, x, -w - 130, x + l, HEAD + CUT + 80)
                x += l

        # gate contacts, one li bar for each run of fingers on one net
        short = l < CUT + 2 * PAD_POLY
        count = 1 if short else max(1, (l - 160 + LICON_GAP) // (CUT + LICON_GAP))
        inset = (l - count * CUT - (count - 1) * LICON_GAP) // 2 // 5 * 5
        runs = []
        for finger, net in fingers:
            first, last = finger + inset, finger + inset + (count - 1) * (CUT + LICON_GAP) + CUT
            for k in range(count):
                box(LICON, first + k * (CUT + LICON_GAP), HEAD, first + k * (CUT + LICON_GAP) + CUT, HEAD + CUT)
            if runs and runs[-1][0] == net:
                runs[-1][2] = last
            else:
                runs.append([net, first, last])
        # A short gate's contact sits on a poly pad, and the pads of one run
        # merge into a bar because two of them would stand closer than poly
        # spacing allows.
        if short and len(runs) > 1:
            raise SystemExit("fingers shorter than a contact must share one gate net in an island")
        box(NPC, runs[0][1] - 100, HEAD - 100, runs[-1][2] + 100, HEAD + CUT + 100)
        for net, x0, x1 in runs:
            if short:
                box(POLY, x0 - PAD_POLY, HEAD - PAD_POLY, x1 + PAD_POLY, HEAD + CUT + PAD_POLY)
            box(LI, x0 - 80, HEAD, x1 + 80, HEAD + CUT)
            cuts(MCON, x0 - 80, HEAD, x1 + 80, HEAD + CUT, MCON_GAP)
            if dummy:
                box(MET1, stripes[0] - STRIPE // 2, HEAD - 60, stripes[-1] + STRIPE // 2, HEAD + CUT + 60)
                continue
            box(MET1, x0 - 140, HEAD - 60, x1 + 140, HEAD + CUT + 60)
            centre = (x0 + x1) // 2 // 5 * 5
            line = gate_y[net]
            d.box(MET1, centre - STRIPE // 2, base + sign * HEAD, centre + STRIPE // 2, line + sign * 160)
            d.via(VIA1, centre, line)

        # well of its own, tied under the stripes of its net
        if well:
            near, far = -tallest - TIE_GAP, -tallest - TIE_GAP - TIE
            box(TAP, island, far, x, near)
            box(NSDM, island - 125, far - 125, x + 125, near + 125)
            for centre, net in zip(stripes, sds):
                if net == well[0]:
                    cuts(LICON, centre - 85, far + 120, centre + 85, near - 120, LICON_GAP)
                    box(LI, centre - 85, far + 40, centre + 85, near - 40)
                    cuts(MCON, centre - 85, far + 100, centre + 85, near - 100, MCON_GAP)
            box(NWELL, island - 180, far - 180, x + 180, 180)
            ends = sorted((base + sign * (far - 180 - WELL_SPACE), base + sign * (180 + WELL_SPACE)))
            d.holes.append((island - 180 - WELL_SPACE, ends[0], x + 180 + WELL_SPACE, ends[1]))
        x += gap

    right = x - gap
    box(PSDM if model.startswith("pfet") else NSDM, start - 125, -tallest - 125, right + 125, 125)
    if model.endswith("_lvt"):
        box(LVTN, start - 180, -tallest - 180, right + 180, 180)
    return {net: base + sign * v for net, v in bus_v.items()}


def row_width(islands, gap=ISLAND):
    return (sum(len(island[1]) * SD + len(island[0]) * nm(island[2]["l"]) for island in islands)
            + gap * (len(islands) - 1))


def row_nets(islands, rail):
    """Gate nets and source and drain nets of a row, in order of first use,
    without the rail."""
    return [list(dict.fromkeys(net for island in islands for net in island[side] if net != rail))
            for side in (0, 1)]


def gate_lines(nets, edge, sign):
    """Absolute y of each gate line, from the diffusion edge outward."""
    return {net: edge + sign * (GATE_BUS + k * 2 * BUS_PITCH) for k, net in enumerate(nets)}


def zone(nets):
    return GATE_BUS + (len(nets) - 1) * 2 * BUS_PITCH + BUS // 2 + 85


# ---- guard rings -------------------------------------------------------------

def ring(d, x0, y0, x1, y1, n_type):
    implant = NSDM if n_type else PSDM
    sides = [(x0, y0, x1, y0 + TAPW), (x0, y1 - TAPW, x1, y1),
             (x0, y0, x0 + TAPW, y1), (x1 - TAPW, y0, x1, y1)]
    for k, (a, b, c, e) in enumerate(sides):
        d.box(TAP, a, b, c, e)
        d.box(MET1, a, b, c, e)
        d.box(LI, a + 60, b + 60, c - 60, e - 60)
        if k < 2:
            d.cuts(LICON, a + 140, b + 60, c - 140, e - 60, LICON_GAP)
            d.cuts(MCON, a + 140, b + 60, c - 140, e - 60, MCON_GAP)
        else:
            d.cuts(LICON, a + 60, b + TAPW + 240, c - 60, e - TAPW - 240, LICON_GAP)
            d.cuts(MCON, a + 60, b + TAPW + 240, c - 60, e - TAPW - 240, MCON_GAP)
    for a, b, c, e in sides:
        d.box(implant, a - 125, b - 125, c + 125, e + 125)


def tap_strip(d, x0, x1, y, n_type):
    """Substrate or well ties under a rail strap, so that no diffusion in a
    tall block lies far from a tap."""
    d.box(TAP, x0, y - TAPW // 2, x1, y + TAPW // 2)
    d.box(LI, x0 - 100, y - 85, x1 + 100, y + 85)
    d.cuts(LICON, x0 + 200, y - 85, x1 - 200, y + 85, LICON_GAP)
    d.cuts(MCON, x0 + 200, y - 85, x1 - 200, y + 85, MCON_GAP)
    d.box(NSDM if n_type else PSDM, x0 - 125, y - TAPW // 2 - 125, x1 + 125, y + TAPW // 2 + 125)


# ---- degeneration resistors --------------------------------------------------

def resistor(d, x0, y, length):
    """One res_high_po_1p41 segment lying along x, body from x0 to x0 + length,
    centred on y. Heads as the PDK's generator draws them."""
    x1 = x0 + length
    d.box(POLY, x0 - 2080, y - 705, x1 + 2080, y + 705)
    d.box(POLYRES, x0, y - 705, x1, y + 705)
    d.box(NPC, x0 - 2175, y - 800, x1 + 2175, y + 800)
    for head, outward in ((x0, -1), (x1, 1)):
        for offset in (-450, 260):
            d.box(LICON, head + outward * 75, y + offset, head + outward * 2075, y + offset + 190)
        d.box(LI, head - outward * 80, y - 705, head + outward * 2080, y + 705)
        d.box(MET1, head - outward * 55, y - 655, head + outward * 2050, y + 655)
        for k in range(6):
            along = head + outward * (10 + k * 360)
            for offset in (-625, -265, 95, 455):
                d.box(MCON, along, y + offset, along + outward * 170, y + offset + 170)


def degeneration_plan():
    """Segments of both halves in pairs of rows, bottom to top, and the wiring
    channel at their left ends.

    Each half is a chain of pairs of adjacent rows: a pair's two segments meet
    at the right end, and a pair's left ends lead to the chain's neighbours.
    The pairs of the two halves alternate ABBA, the 200 kHz pairs in the middle
    and the added ones mirrored about them, so both halves and both parts of
    each share one centroid. Returns the row names, the pairs and the channel
    lines as (net, lowest row, highest row, column)."""
    fixed, added = DEGEN["segments"], DEGEN["added"]
    if nm(DEGEN["w"]) != 1410 or fixed % 4 or added % 4:
        raise SystemExit("the heads are drawn for w = 1.41, the pairs want multiples of four segments")
    outer = ("ABBA" * added)[:added // 2]
    slots = outer + ("ABBA" * fixed)[:fixed] + outer[::-1]
    middle = range(len(outer), len(outer) + fixed)
    above = range(len(outer) + fixed, len(slots))
    below = range(len(outer) - 1, -1, -1)

    names = ["dummy"] * (2 * len(slots) + 2)
    pairs, lines, first, last = [], [], {}, {}
    for half, source in (("A", "SP"), ("B", "SN")):
        # the 200 kHz pairs upward, then the added ones above, then below
        chain = [slot for part in (middle, above, below) for slot in part if slots[slot] == half]
        exit_row = None
        for k, slot in enumerate(chain):
            entry, other = 2 * slot + 1, 2 * slot + 2
            if exit_row is not None and exit_row > other:
                entry, other = other, entry
            names[entry], names[other] = f"{half}{2 * k + 1}", f"{half}{2 * k + 2}"
            pairs.append((min(entry, other), max(entry, other)))
            if exit_row is None:
                first[half] = entry
            else:
                lines.append((f"{source}{2 * k}", min(exit_row, entry), max(exit_row, entry)))
            exit_row = other
        last[half] = exit_row

    # ends: the first segments to the pair's sources, the last ones to the tail
    stacks = [("SP", first["A"]), ("SN", first["B"]),
              ("TAIL", last["A"]), ("TAIL", last["B"])]
    lines += [(net, row, row) for net, row in stacks]

    # Nets that leave the block run on met3 from their column, SP and SN up
    # to the pair, the others down to the tail block. A column holds met2 and
    # met3 pieces that must not overlap.
    leaving = {"SP": 1, "SN": 1, f"SP{fixed}": -1, f"SN{fixed}": -1, "TAIL": -1}
    columns, placed = [], []

    def place(net, pieces, rising):
        for index, (met2, met3) in enumerate(columns):
            if not any(a <= d and c <= b for a, b in pieces for c, d in met2) and \
               not any(a <= d and c <= b for a, b in rising for c, d in met3):
                break
        else:
            index = len(columns)
            columns.append(([], []))
        columns[index][0].extend(pieces)
        columns[index][1].extend(rising)
        placed.extend((net, low, high, index) for low, high in pieces)

    for net, direction in leaving.items():
        pieces = [(low, high) for name, low, high in lines if name == net]
        reach = (min(low for low, _ in pieces), len(names)) if direction > 0 else (-1, max(high for _, high in pieces))
        place(net, pieces, [reach])
    for name, low, high in sorted(lines, key=lambda line: line[1]):
        if name not in leaving:
            place(name, [(low, high)], [])
    return names, pairs, placed, len(columns), leaving


def channel(x0, count):
    """x of each channel column and of the resistors' outer left edge."""
    columns = [x0 + TAPW + CLEAR + TRUNK // 2 + k * COLUMN for k in range(count)]
    return columns, columns[-1] + 600


def degeneration_width(plan):
    """Width of the block inside its ring's clearance, to set against the rows."""
    _, outer_left = channel(0, plan[3])
    return outer_left + 2050 + nm(DEGEN["l"]) + 2280 + CLEAR + TAPW - 2 * INNER


def degeneration(d, plan, x0, y0, x1):
    """Draws the planned block from y0 up. Returns its top and the column of
    each net that leaves it."""
    names, pairs, placed, count, leaving = plan
    length = nm(DEGEN["l"])
    column_x, outer_left = channel(x0, count)
    left = outer_left + 2050
    right = left + length
    outer_right = right + 2050
    pitch = 1890
    bottom = y0 + TAPW + 1000 + 705
    rows_y = [bottom + k * pitch for k in range(len(names))]
    top = rows_y[-1] + 705 + 1000 + TAPW
    for y in rows_y:
        resistor(d, left, y, length)
    d.box(RPM, left - 2280, rows_y[0] - 905, right + 2280, rows_y[-1] + 905)
    d.box(PSDM, x0 - 125, y0 - 125, x1 + 125, top + 125)
    ring(d, x0, y0, x1, top, False)

    # dummies to the ring
    for y, edge in ((rows_y[0], y0 + TAPW), (rows_y[-1], top - TAPW)):
        for a, b in ((outer_left, outer_left + 600), (outer_right - 600, outer_right)):
            d.box(MET1, a, y, b, edge)

    # the two segments of a pair meet at the right
    for lower, upper in pairs:
        d.box(MET1, outer_right - 600, rows_y[lower], outer_right, rows_y[upper])

    # channel: a met1 finger from each left end to its column, met2 along it
    for net, low, high, index in placed:
        x = column_x[index]
        for row in {low, high}:
            y = rows_y[row]
            d.box(MET1, x - 200, y - 200, outer_left + 100, y + 200)
            d.via(VIA1, x, y)
        d.box(MET2, x - TRUNK // 2, rows_y[low] - TRUNK // 2, x + TRUNK // 2, rows_y[high] + TRUNK // 2)
        if net in leaving:
            d.buses.append((net, rows_y[low], x - TRUNK // 2, x + TRUNK // 2))
    return top, {net: column_x[index] for net, _, _, index in placed if net in leaving}


# ---- the cell ----------------------------------------------------------------

def two_rows(d, y, lower, upper, rail, lower_gates, upper_gates, gap=ISLAND):
    """A block of two rows whose gates face outward from a rail strap between
    them. lower and upper are (islands, source and drain nets). Returns the
    block's top, without its ring, and both sets of gate lines."""
    # Wells of their own stay in the lower row, because holes in the block's
    # well on both sides of a strap would leave too narrow a strip under it.
    if any(len(island) > 3 for island in upper[0]):
        raise SystemExit("a well of its own belongs in the lower row of a block")
    lower_edge = y + zone(lower_gates)
    strap = lower_edge + span(*lower) + ROW_GAP + STRAP // 2
    upper_edge = strap + STRAP // 2 + ROW_GAP + span(*upper)
    lower_lines = gate_lines(lower_gates, lower_edge, -1)
    upper_lines = gate_lines(upper_gates, upper_edge, 1)
    for edge, up, (islands, nets), lines in ((lower_edge, False, lower, lower_lines),
                                             (upper_edge, True, upper, upper_lines)):
        for net, line in mos_row(d, INNER, edge, up, islands, rail, nets, lines, gap).items():
            d.bus(net, line, LINE_X0, d.width - LINE_X0)
    for net, line in [*lower_lines.items(), *upper_lines.items()]:
        d.bus(net, line, LINE_X0, d.width - LINE_X0)
    d.box(MET1, 0, strap - STRAP // 2, d.width, strap + STRAP // 2)
    tap_strip(d, TAPW, d.width - TAPW, strap, rail == "VDD")
    d.straps.append(strap)
    return upper_edge + zone(upper_gates), lower_lines, upper_lines


def pair_islands(row):
    """Row `row` (0 at the top) of the checkerboard: two-finger units with the
    source outside, a dummy unit at each end."""
    units = PAIR["fingers"] // 4
    if PAIR["fingers"] % 4 or units % 2 == 0:
        raise SystemExit("the checkerboard wants an odd count of units a row")
    first = "A" if row in (0, 3) else "B"
    islands = [(["VSS"] * 2, ["VSS"] * 3, PAIR)]
    for column in range(units):
        device = first if column % 2 == 0 else "AB".replace(first, "")
        gate, source, drain = ("INP", "SP", "OUTN") if device == "A" else ("INN", "SN", "OUTP")
        islands.append(([gate] * 2, [source, drain, source], PAIR))
    return islands + [(["VSS"] * 2, ["VSS"] * 3, PAIR)]


# ---- islands -----------------------------------------------------------------
if SENSE["fingers"] != 1:
    raise SystemExit("each sensing pair is drawn as one island of one-finger devices")
SWITCHED = f"SP{DEGEN['segments']}", f"SN{DEGEN['segments']}"

# degeneration shunts under the enable switches of the tail units
# The switch rows have no dummies. The switches are not matched devices, and
# every extracted dummy is one more MOS in every bench of the filter.
SHUNT_ROW = [fold(SHUNT, "BW200", SWITCHED[0], "TAIL"), fold(SHUNT, "BW200", SWITCHED[1], "TAIL")]
ENABLE_ROW = [fold(ENABLE, "VDD", "T1", "TAIL"),
              *(fold(ENABLE, "BW200", f"T{unit}", "TAIL") for unit in (2, 3, 4))]
# tail units mirrored about the bias diode, XT1 (on in both modes) beside it,
# the CMFB tails of SA and SB nested between
TAIL_DRAINS = ("T2", "SA", "SB", "T1", "IBIAS", "T3", "SB", "SA", "T4")
TAIL_ROW = [dummy(UNIT, "VSS"), *(fold(UNIT, "IBIAS", "VSS", drain) for drain in TAIL_DRAINS), dummy(UNIT, "VSS")]
# one island a sensing pair on its shared source
SENSE_ROW = [dummy(SENSE, "VSS"),
             (["OUTP", "VCM"], ["X", "SA", "VCMFB"], SENSE),
             (["VCM", "OUTN"], ["VCMFB", "SB", "X"], SENSE),
             dummy(SENSE, "VSS")]
# Loads and CMFB diodes in two blocks of two rows, one load and one diode a
# row. The upper block mirrors the lower one with the sides and the diodes
# swapped, so the two units of each net (XL1 and XL2, XL3 and XL4, XDC, XDX)
# lie on a diagonal through the centre of the array. XL2 and XL4 sit in wells
# of their own on their sources, and every load row keeps the spacing that
# those wells need, so the columns line up.
LOAD_UNITS = {
    "XL1": fold(LOAD, "VLG", "VDD", "AN"),
    "XL2": own_well(fold(LOAD, "VLG", "BN", "OUTN"), "BN"),
    "XL3": fold(LOAD, "VLG", "VDD", "AP"),
    "XL4": own_well(fold(LOAD, "VLG", "BP", "OUTP"), "BP"),
    "XDC": fold(LOAD, "VCMFB", "VDD", "VCMFB"),
    "XDX": fold(LOAD, "X", "VDD", "X"),
}
#              bottom up
LOAD_ORDER = [("XL2", "XDC"),
              ("XL3", "XDX"),
              ("XDX", "XL4"),
              ("XDC", "XL1")]
LOAD_ROWS = [[dummy(LOAD, "VDD"), *(LOAD_UNITS[name] for name in row), dummy(LOAD, "VDD")] for row in LOAD_ORDER]
# load switches: output switches under the supply and series switches
OUTPUT_ROW = [fold(OUTPUT, "BW50", "AN", "OUTN"), fold(OUTPUT, "BW50", "AP", "OUTP")]
MODE_ROW = [fold(SUPPLY, "BW50", "VDD", "BN"), fold(SERIES, "BW200", "AN", "BN"),
            fold(SERIES, "BW200", "AP", "BP"), fold(SUPPLY, "BW50", "VDD", "BP")]
ROWS = [SHUNT_ROW, ENABLE_ROW, TAIL_ROW, SENSE_ROW, OUTPUT_ROW, MODE_ROW]

INNER = TAPW + CLEAR
LINE_X0 = TAPW + 200
TRUNKS = ["OUTP", "OUTN", "INP", "INN", "VCMFB", "X", "VLG", "IBIAS", "VCM", "SA", "SB",
          "T1", "T2", "T3", "T4", "BW200", "BW50", "VDD", "AN", "AP", "BN", "BP"]
PORTS = {"INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS", "VCMFB", "VLG", "BW50", "BW200"}


def draw():
    d = Drawing()
    pair_rows = [pair_islands(row) for row in range(4)]
    plan = degeneration_plan()
    widths = ([row_width(row) for row in ROWS + pair_rows[:1]] + [degeneration_width(plan)]
              + [row_width(row, WELL_GAP) for row in LOAD_ROWS])
    d.width = width = max(widths) + 2 * INNER

    # ---- switches, tail units and CMFB sensing pairs ----
    top, *_ = two_rows(d, INNER, (SHUNT_ROW, [SWITCHED[0], "TAIL", SWITCHED[1]]),
                       (ENABLE_ROW, ["T1", "T2", "TAIL", "T3", "T4"]), "VSS", ["BW200"], ["BW200", "VDD"])
    top, *_ = two_rows(d, top, (TAIL_ROW, ["T1", "T2", "T3", "T4", "SA", "SB", "IBIAS"]),
                       (SENSE_ROW, ["X", "SA", "SB", "VCMFB"]), "VSS", ["IBIAS"], ["OUTP", "VCM", "OUTN"])
    top += CLEAR + TAPW
    ring(d, 0, 0, width, top, False)

    # ---- degeneration ----
    top, columns = degeneration(d, plan, 0, top + BLOCK_GAP, width)

    # ---- input pair, four rows ----
    # The two middle rows face each other across one set of gate lines, and
    # a column holds the same device in both, so their gate stubs meet.
    bottom = top + BLOCK_GAP
    gates = ["INP", "INN"]
    nets = ["SP", "OUTN", "OUTP", "SN"]
    top, _, shared = two_rows(d, bottom + INNER, (pair_rows[3], nets), (pair_rows[2], nets), "VSS", gates, gates)
    across = 2 * GATE_BUS + 2 * BUS_PITCH * (len(gates) - 1)
    top, facing, _ = two_rows(d, top - zone(gates) + across - zone(gates), (pair_rows[1], nets),
                              (pair_rows[0], nets), "VSS", gates[::-1], gates)
    if facing != shared:
        raise SystemExit("the middle gate lines of the pair do not line up")
    top += CLEAR + TAPW
    ring(d, 0, bottom, width, top, False)
    for x in (0, width - TAPW):
        d.box(MET1, x, 0, x + TAPW, top)
    d.labels.append(("VSS", MET1, TAPW // 2, TAPW // 2))

    # ---- loads, CMFB diodes and load switches in an n-well ----
    bottom = top + BLOCK_GAP + 2000
    top = bottom + INNER
    for lower, upper in zip(LOAD_ROWS[0::2], LOAD_ROWS[1::2]):
        (lower_gates, lower_nets), (upper_gates, upper_nets) = row_nets(lower, "VDD"), row_nets(upper, "VDD")
        top, *_ = two_rows(d, top, (lower, lower_nets), (upper, upper_nets), "VDD", lower_gates, upper_gates,
                           WELL_GAP)
    supply = d.straps[-1]
    top, *_ = two_rows(d, top, (OUTPUT_ROW, ["AN", "OUTN", "OUTP", "AP"]), (MODE_ROW, ["BN", "AN", "AP", "BP"]),
                       "VDD", ["BW50"], ["BW50", "BW200"])
    top += CLEAR + TAPW
    ring(d, 0, bottom, width, top, True)
    holes = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in d.holes]
    d.polygons += gdstk.boolean(gdstk.rectangle((-180, bottom - 180), (width + 180, top + 180)), holes, "not",
                                layer=NWELL[0], datatype=NWELL[1])
    d.labels.append(("VDD", MET1, TAPW // 2, top - TAPW // 2))

    # ---- trunks: one met3 line a net, dropping onto every line of its net ----
    x = max(columns.values()) + 1200
    for net in TRUNKS:
        columns[net] = x
        x += TRUNK_PITCH
    if x - TRUNK_PITCH + TRUNK // 2 > width - INNER:
        raise SystemExit("the trunks do not fit across the cell")
    # XE1's gate reaches VDD at the load block's strap
    d.pad("VDD", columns["VDD"], supply)
    for net, column in columns.items():
        trunk(d, net, column, PORTS)
    return d


def trunk(d, net, column, ports):
    """One met3 line of the net at x = column, dropping onto every met2 line
    of the net that it crosses, and labelled where the net is a port."""
    drops = sorted(line for name, line, x0, x1 in d.buses if name == net and x0 <= column <= x1)
    if not drops or (len(drops) < 2 and net not in ports):
        raise SystemExit(f"the trunk of {net} reaches {len(drops)} line")
    for line in drops:
        d.via(VIA2, column, line)
    d.box(MET3, column - TRUNK // 2, drops[0] - 200, column + TRUNK // 2, max(drops[-1], drops[0] + 400) + 200)
    if net in ports:
        d.labels.append((net, MET3, column, drops[-1]))


def save(d, name, path):
    """Write the drawing as the one cell `name` of a GDS file; return its
    width and height in um."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for layer, x0, y0, x1, y1 in d.shapes:
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                 layer=layer[0], datatype=layer[1]))
    for polygon in d.polygons:
        cell.add(polygon.scale(1e-3))
    for text, layer, x, y in d.labels:
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


def write(path):
    width, height = save(draw(), "gm_cell", path)
    print(f"{path}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    write(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gm_cell.gds"))
