# -----------------------------------------------------------------------------
# cap_array.py
# gdstk layout of an integrating capacitor array
# -----------------------------------------------------------------------------
"""Run as `python3 layout/cap_array.py CELL OUT.gds` from the project root,
where CELL is cap_v1 or cap_v2."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gm_cell

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130_fd_pr__"
GROUND = "VSS"

# ---- GDS layers --------------------------------------------------------------
DIFF             = (65, 20)
POLY, LICON      = (66, 20), (66, 44)
LI, MCON         = (67, 20), (67, 44)
MET1, VIA1       = (68, 20), (68, 44)
MET2, VIA2       = (69, 20), (69, 44)
MET3, VIA3       = (70, 20), (70, 44)
MET4, CAPM       = (71, 20), (89, 44)
NSDM, NPC        = (93, 44), (95, 20)

# ---- rules used (nm) ---------------------------------------------------------
UNIT        = 11750   # MIM edge, the one size drawn
SURROUND    = 140     # met3 around capm
TAB         = 600     # met3 below capm for the via2 and a dummy's via3
PITCH_X     = 13500
PITCH_Y     = 13750   # Magic keeps other met3 1.34 um from capm
CAPM_CLEAR  = 2000    # capm to the top-plate buses
VIA         = 200     # via2 and via3
VIA_PITCH   = 400
TAB_VIA_Y   = -350    # via centre below the capm edge
STRIP       = 2000    # met4 over the top plates of a column
TOP_BUS     = 1000
TOP_PITCH   = 2000
TRACK       = 140     # met2 width, the rule's least
PAD_X       = 280     # met2 around a via2 or a via1
PAD_Y       = 370
VSS_PAD_X   = 260     # met1 around a via1
VSS_PAD_Y   = 320
TRACK_EDGE  = 700     # capm edge to the outermost track's centre
TRACK_PITCH = 1000    # least, for the switches under the tracks
STRAP_GAP   = 600     # tab's foot to the VSS strap

GATE        = 150     # switch length, the one drawn
SD          = 290     # contacted source or drain
DRAIN_X     = SD + GATE + SD // 2   # device's left edge to its drain stripe
CUT         = 170     # licon and mcon
LICON_GAP   = 170
MCON_GAP    = 190
STRIPE      = 260
HEAD        = 235     # diffusion edge to the gate's poly contact
TAPW        = 290
STRAP       = 600     # met1 of the ring's top side
GATE_LINE   = 400
GATE_PITCH  = 800
RING_CLEAR  = 1360    # strap's top edge to the switches' diffusion
SIDE_CLEAR  = 1000    # switches to the ring's sides


def nm(um):
    value = round(um * 1000)
    if value % 5:
        raise SystemExit(f"{um} um is off the 5 nm grid")
    return value


# ---- netlist -----------------------------------------------------------------

def read_netlist(cell):
    """Ports, MIM units (name, top, bottom) and switches (drain, gate, bit) of
    the cell."""
    path = ROOT / "cells" / f"{cell}.spice"
    ports, units, switches = None, [], []
    for line in gm_cell.statements(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
        if not words[0].upper().startswith("X"):
            continue
        at = next((k for k, word in enumerate(words) if word.lower().startswith(KIT)), None)
        if at is None:
            raise SystemExit(f"{path.name}: {words[0]} is not a kit device")
        model, nets = words[at].lower().removeprefix(KIT), words[1:at]
        try:
            sizes = {key.lower(): nm(float(value)) for key, value in
                     (word.split("=", 1) for word in words[at + 1:] if "=" in word)
                     if key.lower() in ("w", "l")}
            if model == "cap_mim_m3_1" and sizes["w"] == sizes["l"] == UNIT and len(nets) == 2:
                units.append((words[0], *nets))
            elif model == "nfet_01v8" and sizes["l"] == GATE and nets[2:] == [GROUND, GROUND]:
                switches.append({"name": words[0], "drain": nets[0], "gate": nets[1], "w": sizes["w"],
                                 "bit": int(nets[1].removeprefix("TRIM"))})
            else:
                raise ValueError
        except (KeyError, ValueError):
            raise SystemExit(f"{path.name}: {words[0]} is not a {UNIT / 1000:g} um unit MIM or an "
                             "l = 0.15 switch to VSS with its gate on a TRIM pin") from None
    if ports is None:
        raise SystemExit(f"{path.name}: no .subckt {cell}")
    return ports, units, switches


def sides_of(ports, units, switches):
    """Bottom nets of each side, by top net in port order, grouped as VSS
    (the fixed units) and each trim pin, and the switch of each bottom net."""
    tops = [port for port in ports if port in {top for _, top, _ in units}]
    if len(tops) != 2 or {top for _, top, _ in units} != set(tops):
        raise SystemExit("the units' top plates must be two ports, one a side")

    switch_of = {}
    for device in switches:
        if device["drain"] in switch_of:
            raise SystemExit(f"{device['drain']} has two switches, a trim unit has one of its own")
        if device["gate"] not in ports:
            raise SystemExit(f"{device['name']}: gate {device['gate']} is no port")
        switch_of[device["drain"]] = device

    groups = {top: {} for top in tops}
    seen = set()
    for name, top, bottom in units:
        if bottom == GROUND:
            groups[top].setdefault(GROUND, []).append(bottom)
            continue
        if bottom in seen:
            raise SystemExit(f"{bottom} holds two units, a trim unit has a bottom net of its own")
        if bottom not in switch_of:
            raise SystemExit(f"{name}: {bottom} has no switch")
        seen.add(bottom)
        groups[top].setdefault(switch_of[bottom]["gate"], []).append(bottom)
    idle = sorted(set(switch_of) - seen)
    if idle:
        raise SystemExit(f"switches on no unit's bottom net: {', '.join(idle)}")
    return groups, switch_of


# ---- placement ---------------------------------------------------------------
# Columns alternate between the sides as PNNP, so each side's columns are
# symmetric about the array centre. Within a side, slots form point-symmetric
# pairs, whose two slots lie in a column and its mirror column (a lane). The
# trim pairs are spread so that every lane holds as many trim units as the
# next, because a track's wiring to ground depends on how many of the plates
# it passes under are trim plates. Within a lane, pairs are taken from the
# centre outward and dealt to the groups (the fixed units and each trim bit)
# in proportion, so every group spans the radii alike. A group of odd count
# puts its last unit in the innermost pair of a lane and leaves the other slot
# a dummy.

def side_of(column):
    return 0 if column % 4 in (0, 3) else 1


def grid(counts):
    """Columns (a multiple of four) and rows of the array without its dummy
    ring, the most nearly square that holds both sides."""
    need = max(2 * sum(math.ceil(n / 2) for n in side.values()) for side in counts.values())
    best = None
    for columns in range(4, 2 * need + 4, 4):
        rows = math.ceil(need / (columns // 2))
        size = max((columns + 2) * PITCH_X, (rows + 2) * PITCH_Y)
        if best is None or size < best[0]:
            best = (size, columns, rows)
    return best[1:]


def place(counts, columns, rows):
    """Group of each placed slot (row, column); the column gives the top."""
    def mirror(slot):
        return rows - 1 - slot[0], columns - 1 - slot[1]

    def radius(slot):
        dx = (slot[1] - (columns - 1) / 2) * PITCH_X
        dy = (slot[0] - (rows - 1) / 2) * PITCH_Y
        return round(math.hypot(dx, dy)), round(math.atan2(dy, dx), 6)

    def lane(slot):
        return min(slot[1], columns - 1 - slot[1])

    placed = {}
    for side, groups in enumerate(counts.values()):
        slots = [(row, column) for row in range(rows) for column in range(columns) if side_of(column) == side]
        pairs = sorted({min(slot, mirror(slot)) for slot in slots}, key=radius)
        lanes = sorted({lane(pair) for pair in pairs}, reverse=True)

        # trim pairs to the lanes, largest group first, each to the lane
        # holding the fewest trim units so far
        trims = sorted((group for group in groups if group != GROUND), key=lambda group: (-groups[group], group))
        share = {name: dict.fromkeys(trims, 0) for name in lanes}
        load = dict.fromkeys(lanes, 0)
        for group in trims:
            for _ in range(groups[group] // 2):
                name = min(lanes, key=lambda name: (load[name], share[name][group], lanes.index(name)))
                share[name][group] += 1
                load[name] += 2
        halves = {name: [] for name in lanes}
        for group in sorted(groups, key=lambda group: (groups[group], group)):
            if groups[group] % 2:
                name = min(lanes, key=lambda name: (load[name], lanes.index(name)))
                halves[name].append(group)
                load[name] += group != GROUND

        # fixed pairs fill the lanes from the centre outward
        ground = groups.get(GROUND, 0) // 2
        for name in lanes:
            room = sum(lane(pair) == name for pair in pairs) - len(halves[name]) - sum(share[name].values())
            share[name][GROUND] = min(room, ground)
            ground -= share[name][GROUND]
        if ground or min(share[name][GROUND] for name in lanes) < 0:
            raise SystemExit("the grid is too small for the units")

        for name in lanes:
            own = [pair for pair in pairs if lane(pair) == name]
            whole = {group: count for group, count in share[name].items() if count}
            order = sorted(whole, key=lambda group: (whole[group], group))
            dealt = sorted(((k + 0.5) / whole[group], rank, group)
                           for rank, group in enumerate(order) for k in range(whole[group]))
            for group, slot in zip(halves[name], own):
                placed[slot] = group
            for (_, _, group), slot in zip(dealt, own[len(halves[name]):]):
                placed[slot] = placed[mirror(slot)] = group
    return placed


def bottoms(groups, placed):
    """Bottom net of each placed slot, each group's nets taken in netlist
    order, lane by lane from the centre outward."""
    left = {(side, group): list(nets) for side, named in enumerate(groups.values())
            for group, nets in named.items()}
    return {slot: left[side_of(slot[1]), group].pop(0) for slot, group in placed.items()}


# ---- tracks ------------------------------------------------------------------
# A column and its mirror column hold the two units of every point-symmetric
# pair, so one track slot serves a pair: at x in the one column and mirrored
# in the other. The two tracks of a pair then add up to one column height,
# whatever the rows. Long and short tracks alternate across the column, so
# that neighbours run alongside each other only over the shorter one, and the
# column's VSS track takes the middle slot.

def alternate(rows):
    """Rows in slot order: the highest, the lowest, the next highest, ..."""
    rows, order = sorted(rows), []
    while rows:
        order.append(rows.pop())
        rows.reverse()
    return order


def track_slots(nets, columns, rows):
    """Local x of the track of every trim unit, by slot, and of the VSS
    track of every column."""
    track, ground = {}, {}
    for column in range(columns // 2):
        mirror = columns - 1 - column
        keys = ({row for row in range(rows) if nets.get((row, column), GROUND) != GROUND}
                | {rows - 1 - row for row in range(rows) if nets.get((row, mirror), GROUND) != GROUND})
        if not keys:
            ground[column] = ground[mirror] = UNIT // 2
            continue
        pitch = (UNIT - 2 * TRACK_EDGE) / len(keys)
        if pitch < TRACK_PITCH:
            raise SystemExit(f"columns {column} and {mirror} hold {len(keys)} track slots, "
                             f"{pitch:.0f} nm apart, under the {TRACK_PITCH} nm the switches need")
        positions = [TRACK_EDGE + round(k * pitch / 5) * 5 for k in range(len(keys) + 1)]
        middle = len(keys) // 2
        ground[column], ground[mirror] = positions[middle], UNIT - positions[middle]
        for key, x in zip(alternate(keys), positions[:middle] + positions[middle + 1:]):
            track[key, column] = x
            track[rows - 1 - key, mirror] = UNIT - x
    return track, ground


# ---- drawing -----------------------------------------------------------------

class Drawing(gm_cell.Drawing):
    """gm_cell's boxes and cuts, with the array's via blocks and met2 pads."""

    def vias(self, layer, x, y, across=1, along=1):
        """A block of via2 or via3 cuts centred on (x, y)."""
        for i in range(across):
            for j in range(along):
                cx = x + (2 * i - across + 1) * VIA_PITCH // 2
                cy = y + (2 * j - along + 1) * VIA_PITCH // 2
                self.box(layer, cx - VIA // 2, cy - VIA // 2, cx + VIA // 2, cy + VIA // 2)

    def land(self, x, y):
        """The met2 around a via2 or a via1 on a track."""
        self.box(MET2, x - PAD_X // 2, y - PAD_Y // 2, x + PAD_X // 2, y + PAD_Y // 2)


def unit(d, x, y, track, dummy):
    """One MIM with its capm corner at (x, y), dropping onto the track at x =
    track. An active unit's top plate rises at its centre, and a dummy's is
    tied to its own bottom plate."""
    d.box(CAPM, x, y, x + UNIT, y + UNIT)
    d.box(MET3, x - SURROUND, y - TAB, x + UNIT + SURROUND, y + UNIT + SURROUND)
    d.vias(VIA2, track, y + TAB_VIA_Y)
    d.land(track, y + TAB_VIA_Y)
    if dummy:
        d.vias(VIA3, x + 700, y + 700, 2, 2)
        d.vias(VIA3, x + 700, y + TAB_VIA_Y, 2, 1)
        d.box(MET4, x + 300, y + TAB_VIA_Y - 200, x + 1100, y + 1100)
    else:
        d.vias(VIA3, x + UNIT // 2, y + UNIT // 2, 3, 3)


def track(d, x, y0, y1):
    d.box(MET2, x - TRACK // 2, y0, x + TRACK // 2, y1)


def switch(d, drain, top, w, gate_y):
    """One-finger NMOS with its drain stripe at x = drain, diffusion down
    from top: source stripe up to the VSS strap, drain stripe ending in a
    via1 for the track, gate contact below dropping to its gate line."""
    x = drain - DRAIN_X
    bottom = top - w
    gate = x + SD
    stripes = (x + SD // 2, drain)
    d.box(DIFF, x, bottom, gate + GATE + SD, top)
    d.box(POLY, gate, bottom - HEAD - CUT - 80, gate + GATE, top + 130)
    for centre in stripes:
        d.cuts(LICON, centre - 85, bottom + 120, centre + 85, top - 120, LICON_GAP)
        d.box(LI, centre - 85, bottom + 40, centre + 85, top - 40)
        d.cuts(MCON, centre - 85, bottom + 100, centre + 85, top - 100, MCON_GAP)
    source = stripes[0]
    d.box(MET1, source - STRIPE // 2, bottom + 40, source + STRIPE // 2, top + RING_CLEAR - STRAP // 2)
    d.box(MET1, drain - STRIPE // 2, bottom + 40, drain + STRIPE // 2, top + 360)
    d.via(VIA1, drain, top + 200)
    d.land(drain, top + 200)

    # gate contact on a poly pad, as in the gm_cell rows
    x0, x1, y0 = gate - 10, gate + GATE + 10, bottom - HEAD - CUT
    d.box(LICON, x0, y0, x1, y0 + CUT)
    d.box(POLY, x0 - 80, y0 - 80, x1 + 80, y0 + CUT + 80)
    d.box(NPC, x0 - 100, y0 - 100, x1 + 100, y0 + CUT + 100)
    d.box(LI, x0 - 80, y0, x1 + 80, y0 + CUT)
    d.cuts(MCON, x0 - 80, y0, x1 + 80, y0 + CUT, MCON_GAP)
    d.box(MET1, x0 - 140, y0 - 60, x1 + 140, y0 + CUT + 60)
    centre = gate + GATE // 2
    d.box(MET1, centre - STRIPE // 2, y0, centre + STRIPE // 2, gate_y - 160)
    d.via(VIA1, centre, gate_y)


def draw(cell):
    ports, units, switches = read_netlist(cell)
    groups, switch_of = sides_of(ports, units, switches)
    tops = list(groups)
    counts = {top: {group: len(nets) for group, nets in named.items()} for top, named in groups.items()}
    columns, rows = grid(counts)
    placed = place(counts, columns, rows)
    nets = bottoms(groups, placed)
    track_x, ground_x = track_slots(nets, columns, rows)
    d = Drawing()

    def slot_x(column):
        return column * PITCH_X

    def slot_y(row):
        return row * PITCH_Y

    # ---- units and the dummy ring ----
    feet = {}
    for row in range(rows + 2):
        for column in range(columns + 2):
            slot = (row - 1, column - 1)
            net = nets.get(slot, GROUND)
            y = slot_y(row) + TAB_VIA_Y
            if net == GROUND:
                x = slot_x(column) + ground_x.get(column - 1, UNIT // 2)
                d.via(VIA1, x, y)
                d.box(MET1, x - VSS_PAD_X // 2, y - VSS_PAD_Y // 2, x + VSS_PAD_X // 2, y + VSS_PAD_Y // 2)
            else:
                x = slot_x(column) + track_x[slot]
                feet[net] = (x, y)
            unit(d, slot_x(column), slot_y(row), x, slot not in placed)

    # ---- top plates: a met4 strip a column over both buses ----
    # Every strip runs over both buses and drops onto its own side's, so
    # both sides have the same strips and crossings. Strips reach down over
    # the bottom dummy row as they reach up over the top one, so the first
    # row's tabs lie under the strip like every other row's.
    capm_top = slot_y(rows + 1) + UNIT
    bus_y = [capm_top + CAPM_CLEAR + TOP_BUS // 2 + k * TOP_PITCH for k in range(2)]
    left, right = slot_x(0), slot_x(columns + 1) + UNIT
    for top, y in zip(tops, bus_y):
        d.box(MET3, left, y - TOP_BUS // 2, right, y + TOP_BUS // 2)
        d.labels.append((top, MET3, left + 500, y))
    for column in range(1, columns + 1):
        centre = slot_x(column) + UNIT // 2
        d.box(MET4, centre - STRIP // 2, slot_y(0) - TAB,
              centre + STRIP // 2, bus_y[-1] + TOP_BUS // 2 + 200)
        d.vias(VIA3, centre, bus_y[side_of(column - 1)], 4, 2)

    # ---- VSS tracks down to the strap ----
    # They run in met1. A met2 VSS track gave the two trim tracks beside it
    # about 20 aF/um more to ground than the others (Magic's sidewall
    # coupling), and the bits holding those slots stood out in the steps.
    strap_top = -TAB - STRAP_GAP
    for column in range(columns + 2):
        x = slot_x(column) + ground_x.get(column - 1, UNIT // 2)
        d.box(MET1, x - TRACK // 2, strap_top - STRAP // 2, x + TRACK // 2, slot_y(rows + 1) + TAB_VIA_Y)

    # ---- switch row: one switch under each trim track ----
    strap_y = strap_top - STRAP // 2
    diffusion_top = strap_top - RING_CLEAR
    widest = max(device["w"] for device in switches)
    gate_lines = {bit: diffusion_top - widest - 1000 - bit * GATE_PITCH
                  for bit in sorted({device["bit"] for device in switches})}
    drains = sorted(x for x, _ in feet.values())
    crowded = [(a, b) for a, b in zip(drains, drains[1:]) if b - a < TRACK_PITCH]
    if crowded:
        raise SystemExit(f"switches at x = {crowded[0][0]} and {crowded[0][1]} nm are too close")
    for net, (x, y) in feet.items():
        device = switch_of[net]
        switch(d, x, diffusion_top, device["w"], gate_lines[device["bit"]])
        track(d, x, diffusion_top + 200, y)
    first, last = drains[0] - DRAIN_X, drains[-1] + SD // 2
    d.box(NSDM, first - 125, diffusion_top - widest - 125, last + 125, diffusion_top + 125)

    # ---- VSS strap, guard ring and gate lines ----
    d.box(MET1, left - SURROUND, strap_top - STRAP, right + SURROUND, strap_top)
    d.labels.append((GROUND, MET1, left + 500, strap_y))
    bottom = min(gate_lines.values()) - GATE_LINE // 2 - 800 - TAPW
    gm_cell.ring(d, first - SIDE_CLEAR - TAPW, bottom, last + SIDE_CLEAR + TAPW, strap_top, n_type=False)
    start = left - SURROUND
    for bit, y in gate_lines.items():
        d.box(MET2, start, y - GATE_LINE // 2, last + SIDE_CLEAR // 2, y + GATE_LINE // 2)
        d.labels.append((f"TRIM{bit}", MET2, start + 200, y))
    missing = set(ports) - {label for label, *_ in d.labels}
    if missing:
        raise SystemExit(f"ports without a label: {', '.join(sorted(missing))}")
    return d, columns, rows


def write(cell, path):
    d, columns, rows = draw(cell)
    width, height = gm_cell.save(d, cell, path)
    print(f"{path}: {columns} x {rows} units and a dummy ring, {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 layout/cap_array.py CELL OUT.gds")
    write(sys.argv[1], Path(sys.argv[2]))
