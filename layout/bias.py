# -----------------------------------------------------------------------------
# bias.py
# gdstk layout of the bias block
# -----------------------------------------------------------------------------
"""Run as `python3 layout/bias.py [OUT.gds]` from the project root."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gm_cell import (BLOCK_GAP, CLEAR, INNER, MET1, NWELL, TAPW, TRUNK, TRUNK_PITCH,
                     Drawing, dummy, folded, instances, ring, row_nets, row_width, save, trunk, two_rows)

# ---- device sizes ------------------------------------------------------------
# Sizes and nets come from the netlist. The devices of one entry must agree
# in size, because they are drawn from one unit.
ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "bias.spice"

#                  kind    instances
DRAWN = {
    "reference":  ("nfet", ("XN1", "XN2", "XN3", "XN4", "XN5")),
    "mirror":     ("pfet", ("XP0", "XP1", "XP2", "XP3", "XP4")),
    "pull_down":  ("nfet", ("XPD",)),
    "inverter_n": ("nfet", ("XNA", "XNB")),
    "inverter_p": ("pfet", ("XPA", "XPB")),
}
RAILS = {"nfet": "VSS", "pfet": "VDD"}


def device_table(path):
    found = instances([path])
    drawn = [name for _, names in DRAWN.values() for name in names]
    extra = sorted(set(found) - set(drawn))
    if extra:
        raise SystemExit(f"{', '.join(extra)} in {path.name} has no place in the drawing")
    for name in drawn:
        if name in found and found[name]["nf"] != 1:
            raise SystemExit(f"{name} is drawn as one finger, not nf={found[name]['nf']}")
    return found, {entry: folded(found, entry, kind, names, 1) for entry, (kind, names) in DRAWN.items()}


FOUND, DEVICES = device_table(NETLIST)


def unit(name, entry, flipped=False):
    """One single-finger island, its source on the left unless flipped."""
    drain, gate, source, body = FOUND[name]["nets"]
    rail = RAILS[DRAWN[entry][0]]
    if source != rail or body != rail:
        raise SystemExit(f"{name} has its source on {source} and body on {body}, the row's rail is {rail}")
    return [gate], [drain, source] if flipped else [source, drain], DEVICES[entry]


# ---- rows --------------------------------------------------------------------
# Reference diode units two a side of the turn-around XN5, and the PMOS
# outputs two a side of their diode XP0, mirrored so that each pair of outputs
# sees the same surroundings. The buffer and the pull-down are not matched and
# get no dummies, which would only add devices to every bench.
REFERENCE_ROW = [dummy(DEVICES["reference"], "VSS"),
                 unit("XN1", "reference"), unit("XN2", "reference"), unit("XN5", "reference"),
                 unit("XN3", "reference", True), unit("XN4", "reference", True),
                 dummy(DEVICES["reference"], "VSS")]
NMOS_ROW = [unit("XPD", "pull_down"), unit("XNA", "inverter_n"), unit("XNB", "inverter_n")]
MIRROR_ROW = [dummy(DEVICES["mirror"], "VDD"),
              unit("XP1", "mirror"), unit("XP2", "mirror"), unit("XP0", "mirror"),
              unit("XP3", "mirror", True), unit("XP4", "mirror", True),
              dummy(DEVICES["mirror"], "VDD")]
PMOS_ROW = [unit("XPA", "inverter_p"), unit("XPB", "inverter_p")]

TRUNKS = ["IREF", "PD", "BW50", "MODE200", "MODE50", "IB1", "IB2", "IB3", "IB4"]
PORTS = {"IREF", "IB1", "IB2", "IB3", "IB4", "BW50", "MODE50", "MODE200"}


def block(d, y, lower, upper, rail):
    """Two rows about a rail strap, with their gate and source and drain lines."""
    (lower_gates, lower_nets), (upper_gates, upper_nets) = row_nets(lower, rail), row_nets(upper, rail)
    top, *_ = two_rows(d, y, (lower, lower_nets), (upper, upper_nets), rail, lower_gates, upper_gates)
    return top + CLEAR + TAPW


def draw():
    d = Drawing()

    # ---- NMOS block, substrate ring on VSS ----
    # The NMOS rows are narrower than the PMOS ones, so their ring is too.
    nmos_width = max(row_width(row) for row in (REFERENCE_ROW, NMOS_ROW)) + 2 * INNER
    d.width = nmos_width
    top = block(d, INNER, REFERENCE_ROW, NMOS_ROW, "VSS")
    ring(d, 0, 0, nmos_width, top, False)
    d.labels.append(("VSS", MET1, TAPW // 2, TAPW // 2))

    # ---- PMOS block in an n-well, ring on VDD ----
    bottom = top + BLOCK_GAP + 2000
    d.width = width = max(row_width(row) for row in (MIRROR_ROW, PMOS_ROW)) + 2 * INNER
    top = block(d, bottom + INNER, MIRROR_ROW, PMOS_ROW, "VDD")
    ring(d, 0, bottom, width, top, True)
    d.box(NWELL, -180, bottom - 180, width + 180, top + 180)
    d.labels.append(("VDD", MET1, TAPW // 2, top - TAPW // 2))

    # ---- trunks: one met3 line a net, dropping onto every line of its net ----
    for k, net in enumerate(TRUNKS):
        trunk(d, net, INNER + TRUNK + k * TRUNK_PITCH, PORTS)
    return d


def write(path):
    width, height = save(draw(), "bias", path)
    print(f"{path}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    write(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds"))
