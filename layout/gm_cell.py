# -----------------------------------------------------------------------------
# gm_cell.py
# gdstk layout of the transconductor cell
# -----------------------------------------------------------------------------
"""Run as `python3 layout/gm_cell.py [OUT.gds]` from the project root."""

import sys
from pathlib import Path

import gdstk

# ---- device sizes (um) -------------------------------------------------------
# The sizes of cells/ota.spice and cells/cmfb.spice. Every island, row and
# block below is placed from this table, so a new size needs no other edit.
# The loads (XL1 to XL4) and the CMFB diodes (XDC, XDX) share "load", the tail
# units, CMFB tails and bias diode share "unit".
DEVICES = {
    "pair":         {"model": "nfet_01v8_lvt", "w": 9.76, "l": 0.37, "fingers": 44},
    "degeneration": {"model": "res_high_po",   "w": 1.41, "l": 100.88, "segments": 4},
    "unit":         {"model": "nfet_01v8",     "w": 3.96, "l": 2.83},
    "load":         {"model": "pfet_01v8_lvt", "w": 3.32, "l": 7.38},
    "sense":        {"model": "nfet_01v8_lvt", "w": 2.0,  "l": 2.0},
}
PAIR, DEGEN, UNIT, LOAD, SENSE = (DEVICES[name] for name in ("pair", "degeneration", "unit", "load", "sense"))

# ---- GDS layers --------------------------------------------------------------
NWELL, DIFF, TAP      = (64, 20), (65, 20), (65, 44)
POLY, POLYRES, LICON  = (66, 20), (66, 13), (66, 44)
LI, MCON              = (67, 20), (67, 44)
MET1, VIA1            = (68, 20), (68, 44)
MET2, VIA2, MET3      = (69, 20), (69, 44), (70, 20)
RPM, NSDM, PSDM, NPC  = (86, 20), (93, 44), (94, 20), (95, 20)
LVTN                  = (125, 44)
LABEL                 = {MET1: (68, 5), MET3: (70, 5)}

# ---- rules used (nm) ---------------------------------------------------------
SD          = 290   # contacted source or drain
CUT         = 170   # licon and mcon
LICON_GAP   = 170
MCON_GAP    = 190
ISLAND      = 540   # diffusion to diffusion
STRIPE      = 260   # met1 over a contact column, wide enough for via1
HEAD        = 235   # diffusion edge to the gate's poly contact
BUS         = 300   # met2 line
BUS_PITCH   = 500
GATE_BUS    = 900   # diffusion edge to the first gate line
TRUNK       = 400   # met3 line
TRUNK_PITCH = 1000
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


def snapped(um):
    return round(um * 200) * 5


class Drawing:
    def __init__(self):
        self.shapes = []
        self.labels = []
        self.buses = []    # (net, y, x0, x1) of each met2 line a trunk may drop onto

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


# ---- transistor rows ---------------------------------------------------------

def mos_row(d, x, base, up, islands, device, rail, sd_nets, gate_y):
    """One row of islands with its diffusion edge at `base` and its gates on
    the side that `up` names. An island is (gate nets, source and drain nets).
    Rail stripes run to the strap on the far side and need no line. Returns
    the y of each source and drain line."""
    w, l = nm(device["w"]), nm(device["l"])
    sign = 1 if up else -1

    def box(layer, x0, v0, x1, v1):
        d.box(layer, x0, base + sign * v0, x1, base + sign * v1)

    def cuts(layer, x0, v0, x1, v1, gap):
        ends = sorted((base + sign * v0, base + sign * v1))
        d.cuts(layer, x0, ends[0], x1, ends[1], gap)

    bus_v = {net: (-w // 2) // 5 * 5 + (2 * k - len(sd_nets) + 1) * BUS_PITCH // 2
             for k, net in enumerate(sd_nets)}
    strap_v = -w - ROW_GAP - STRAP // 2
    start = x
    for gates, sds in islands:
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
                box(MET1, centre - STRIPE // 2, -w + 40, centre + STRIPE // 2, -40)
                d.via(VIA1, centre, base + sign * bus_v[net])
            x += SD
            if i < len(gates):
                fingers.append((x, gates[i]))
                box(DIFF, x, -w, x + l, 0)
                box(POLY, x, -w - 130, x + l, HEAD + CUT + 80)
                x += l

        # gate contacts, one li bar for each run of fingers on one net
        count = max(1, (l - 160 + LICON_GAP) // (CUT + LICON_GAP))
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
        box(NPC, runs[0][1] - 100, HEAD - 100, runs[-1][2] + 100, HEAD + CUT + 100)
        for net, x0, x1 in runs:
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
        x += ISLAND

    right = x - ISLAND
    box(PSDM if device["model"].startswith("pfet") else NSDM, start - 125, -w - 125, right + 125, 125)
    if device["model"].endswith("_lvt"):
        box(LVTN, start - 180, -w - 180, right + 180, 180)
    return {net: base + sign * v for net, v in bus_v.items()}


def row_width(islands, device):
    l = nm(device["l"])
    return sum(len(sds) * SD + len(gates) * l for gates, sds in islands) + ISLAND * (len(islands) - 1)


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


def degeneration(d, x0, y0, x1):
    """Interdigitated halves in an ABBA ABBA order with a dummy at each end,
    bottom to top. Returns the top of the block and the head columns."""
    segments = DEGEN["segments"]
    length = snapped(DEGEN["l"] / segments)
    if nm(DEGEN["w"]) != 1410 or segments % 2:
        raise SystemExit("the heads are drawn for w = 1.41 and an even count of segments")
    # A4 B4 B3 A3 A2 B2 B1 A1 for four segments, first segment at the top
    order = ["A", "B", "B", "A"] * (segments // 2)
    names = ["dummy"] + [f"{half}{segments - order[:i + 1].count(half) + 1}"
                         for i, half in enumerate(order)] + ["dummy"]
    pitch = 1890
    left = x0 + TAPW + 1000 + 2080
    right = left + length
    bottom = y0 + TAPW + 1000 + 705
    rows_y = [bottom + k * pitch for k in range(len(names))]
    rows = dict(zip(names, rows_y))
    top = rows_y[-1] + 705 + 1000 + TAPW
    for y in rows_y:
        resistor(d, left, y, length)
    d.box(RPM, left - 2280, rows_y[0] - 905, right + 2280, rows_y[-1] + 905)
    d.box(PSDM, x0 - 125, y0 - 125, x1 + 125, top + 125)
    ring(d, x0, y0, x1, top, False)

    # dummies to the ring
    outer_left, outer_right = left - 2050, right + 2050
    for y, edge in ((rows_y[0], y0 + TAPW), (rows_y[-1], top - TAPW)):
        for a, b in ((outer_left, outer_left + 600), (outer_right - 600, outer_right)):
            d.box(MET1, a, y, b, edge)

    # series links: segment k to k + 1 of each half, on alternate ends
    columns = {"a": outer_left + 500, "b": outer_left + 1550, "mid": outer_left + 1025}
    for half in "AB":
        for k in range(1, segments):
            upper, lower = rows[f"{half}{k}"], rows[f"{half}{k + 1}"]
            at_right = k % 2 == 1
            if abs(upper - lower) == pitch:
                a, b = (outer_right - 600, outer_right) if at_right else (outer_left, outer_left + 600)
                d.box(MET1, a, lower, b, upper)
            else:
                column = outer_right - 1025 if at_right else columns["mid"]
                for y in (upper, lower):
                    d.via(VIA1, column, y)
                d.box(MET2, column - 250, min(upper, lower) - 160, column + 250, max(upper, lower) + 160)

    # ends: the first segments to the pair's sources, the last ones to the tail
    ends = {"SP": rows["A1"], "SN": rows["B1"]}
    last = sorted([rows[f"A{segments}"], rows[f"B{segments}"]])
    if last[1] - last[0] != pitch:
        raise SystemExit("the two last segments must lie side by side")
    d.box(MET1, outer_left, last[0], outer_left + 600, last[1])
    stacks = {"SP": (columns["a"], ends["SP"]), "SN": (columns["b"], ends["SN"]),
              "TAIL": (columns["a"], last[0])}
    for net, (x, y) in stacks.items():
        d.via(VIA1, x, y)
        d.box(MET2, x - 200, y - 200, x + 200, y + 200)
        d.buses.append((net, y, x - 200, x + 200))
    return top, {net: x for net, (x, _) in stacks.items()}


# ---- the cell ----------------------------------------------------------------

def two_rows(d, y, lower, upper, rail, lower_gates, upper_gates):
    """A block of two rows whose gates face outward from a rail strap between
    them. lower and upper are (islands, source and drain nets, device).
    Returns the block's top, without its ring, and both sets of gate lines."""
    w_lower, w_upper = nm(lower[2]["w"]), nm(upper[2]["w"])
    lower_edge = y + zone(lower_gates)
    strap = lower_edge + w_lower + ROW_GAP + STRAP // 2
    upper_edge = strap + STRAP // 2 + ROW_GAP + w_upper
    lower_lines = gate_lines(lower_gates, lower_edge, -1)
    upper_lines = gate_lines(upper_gates, upper_edge, 1)
    for edge, up, (islands, nets, device), lines in ((lower_edge, False, lower, lower_lines),
                                                     (upper_edge, True, upper, upper_lines)):
        for net, line in mos_row(d, INNER, edge, up, islands, device, rail, nets, lines).items():
            d.bus(net, line, LINE_X0, d.width - LINE_X0)
    for net, line in [*lower_lines.items(), *upper_lines.items()]:
        d.bus(net, line, LINE_X0, d.width - LINE_X0)
    d.box(MET1, 0, strap - STRAP // 2, d.width, strap + STRAP // 2)
    tap_strip(d, TAPW, d.width - TAPW, strap, rail == "VDD")
    return upper_edge + zone(upper_gates), lower_lines, upper_lines


def pair_islands(row):
    """Row `row` (0 at the top) of the checkerboard: two-finger units with the
    source outside, a dummy unit at each end."""
    units = PAIR["fingers"] // 4
    if PAIR["fingers"] % 4 or units % 2 == 0:
        raise SystemExit("the checkerboard wants an odd count of units a row")
    first = "A" if row in (0, 3) else "B"
    islands = [(["VSS"] * 2, ["VSS"] * 3)]
    for column in range(units):
        device = first if column % 2 == 0 else "AB".replace(first, "")
        gate, source, drain = ("INP", "SP", "OUTN") if device == "A" else ("INN", "SN", "OUTP")
        islands.append(([gate] * 2, [source, drain, source]))
    return islands + [(["VSS"] * 2, ["VSS"] * 3)]


# ---- islands -----------------------------------------------------------------
# tail units with the bias diode in the middle, CMFB tails beside it
TAILS = [("VSS", "VSS"), ("IBIAS", "TAIL"), ("IBIAS", "SA"), ("IBIAS", "TAIL"), ("IBIAS", "IBIAS"),
         ("IBIAS", "TAIL"), ("IBIAS", "SB"), ("IBIAS", "TAIL"), ("VSS", "VSS")]
TAIL_ROW = [([gate], ["VSS", drain]) for gate, drain in TAILS]
# each sensing pair shares its source island
SENSE_ROW = [(["VSS"], ["VSS", "VSS"]), (["OUTP", "VCM"], ["X", "SA", "VCMFB"]),
             (["VCM", "OUTN"], ["VCMFB", "SB", "X"]), (["VSS"], ["VSS", "VSS"])]
# loads cross-coupled over two rows, CMFB diodes in the middle column
LOAD_UPPER = [(["VDD"], ["VDD", "VDD"]), (["VLG"], ["VDD", "OUTN"]), (["VCMFB"], ["VDD", "VCMFB"]),
              (["VLG"], ["VDD", "OUTP"]), (["VDD"], ["VDD", "VDD"])]
LOAD_LOWER = [(["VDD"], ["VDD", "VDD"]), (["VLG"], ["VDD", "OUTP"]), (["X"], ["VDD", "X"]),
              (["VLG"], ["VDD", "OUTN"]), (["VDD"], ["VDD", "VDD"])]

INNER = TAPW + CLEAR
LINE_X0 = TAPW + 200
TRUNKS = ["OUTP", "OUTN", "INP", "INN", "VCMFB", "X", "VLG", "IBIAS", "VCM", "SA", "SB"]
PORTS = {"INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS", "VCMFB", "VLG"}


def draw():
    d = Drawing()
    pair_rows = [pair_islands(row) for row in range(4)]
    widths = [row_width(pair_rows[0], PAIR), row_width(TAIL_ROW, UNIT), row_width(SENSE_ROW, SENSE),
              row_width(LOAD_UPPER, LOAD), snapped(DEGEN["l"] / DEGEN["segments"]) + 2 * 2080 + 2000]
    d.width = width = max(widths) + 2 * INNER

    # ---- tail units under the CMFB sensing pairs ----
    top, *_ = two_rows(d, INNER, (TAIL_ROW, ["TAIL", "SA", "SB", "IBIAS"], UNIT),
                       (SENSE_ROW, ["X", "SA", "SB", "VCMFB"], SENSE), "VSS", ["IBIAS"], ["OUTP", "VCM", "OUTN"])
    top += CLEAR + TAPW
    ring(d, 0, 0, width, top, False)

    # ---- degeneration ----
    top, columns = degeneration(d, 0, top + BLOCK_GAP, width)

    # ---- input pair, four rows ----
    # The two middle rows face each other across one set of gate lines, and
    # a column holds the same device in both, so their gate stubs meet.
    bottom = top + BLOCK_GAP
    gates = ["INP", "INN"]
    nets = ["SP", "OUTN", "OUTP", "SN"]
    top, _, shared = two_rows(d, bottom + INNER, (pair_rows[3], nets, PAIR), (pair_rows[2], nets, PAIR),
                              "VSS", gates, gates)
    across = 2 * GATE_BUS + 2 * BUS_PITCH * (len(gates) - 1)
    top, facing, _ = two_rows(d, top - zone(gates) + across - zone(gates), (pair_rows[1], nets, PAIR),
                              (pair_rows[0], nets, PAIR), "VSS", gates[::-1], gates)
    if facing != shared:
        raise SystemExit("the middle gate lines of the pair do not line up")
    top += CLEAR + TAPW
    ring(d, 0, bottom, width, top, False)
    for x in (0, width - TAPW):
        d.box(MET1, x, 0, x + TAPW, top)
    d.labels.append(("VSS", MET1, TAPW // 2, TAPW // 2))

    # ---- loads and CMFB diodes in an n-well ----
    bottom = top + BLOCK_GAP + 2000
    top, *_ = two_rows(d, bottom + INNER, (LOAD_LOWER, ["OUTP", "X", "OUTN"], LOAD),
                       (LOAD_UPPER, ["OUTN", "VCMFB", "OUTP"], LOAD), "VDD", ["VLG", "X"], ["VLG", "VCMFB"])
    top += CLEAR + TAPW
    ring(d, 0, bottom, width, top, True)
    d.box(NWELL, -180, bottom - 180, width + 180, top + 180)
    d.labels.append(("VDD", MET1, TAPW // 2, top - TAPW // 2))

    # ---- trunks: one met3 line a net, dropping onto every line of its net ----
    x = max(columns.values()) + 1200
    for net in TRUNKS:
        columns[net] = x
        x += TRUNK_PITCH
    for net, column in columns.items():
        drops = sorted(line for name, line, x0, x1 in d.buses if name == net and x0 <= column <= x1)
        if len(drops) < 2 and net not in PORTS:
            raise SystemExit(f"the trunk of {net} reaches {len(drops)} line")
        for line in drops:
            d.via(VIA2, column, line)
        d.box(MET3, column - TRUNK // 2, drops[0] - 200, column + TRUNK // 2, max(drops[-1], drops[0] + 400) + 200)
        if net in PORTS:
            d.labels.append((net, MET3, column, drops[-1]))
    return d


def write(path):
    d = draw()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("gm_cell")
    for layer, x0, y0, x1, y1 in d.shapes:
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                 layer=layer[0], datatype=layer[1]))
    for text, layer, x, y in d.labels:
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{path}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    write(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gm_cell.gds"))
