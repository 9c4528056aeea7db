# -----------------------------------------------------------------------------
# tables.py
# gm/ID tables and resistor law from ngspice
# -----------------------------------------------------------------------------

import hashlib
import json

import numpy as np

from flow import spice

TABLE_WIDTH = 10.0
RES_WIDTH = 1.41
TEMPERATURE = 27.0
LOAD_LENGTHS = (2.83, 4.5, 5.66, 7.0, 9.0, 11.31)
KEYS = ("id", "gm", "gds", "gmbs", "vdsat", "cgg")

# Bias of each table: drain-source and source-bulk voltage magnitudes that the
# device sees in the transconductor. The load tables are 4 um wide, inside the
# 3 to 5 um model bin of the load unit, because the kit's bins differ in
# threshold. The slow load table stands for the diode, so its VDS is near VSG.
DEVICES = {
    "nfet_01v8_lvt":    {"model": "sky130_fd_pr__nfet_01v8_lvt", "polarity": 1,
                         "vds": 0.4, "vsb": 0.5, "lengths": (0.35, 0.71, 1.41, 2.83)},
    "pfet_01v8_lvt":    {"model": "sky130_fd_pr__pfet_01v8_lvt", "polarity": -1,
                         "vds": 0.9, "vsb": 0.0, "width": 4.0, "lengths": LOAD_LENGTHS},
    "pfet_01v8_lvt_ss": {"model": "sky130_fd_pr__pfet_01v8_lvt", "polarity": -1,
                         "vds": 1.0, "vsb": 0.0, "width": 4.0, "lengths": LOAD_LENGTHS,
                         "corner": "ss_high", "temp": -20.0},
    "nfet_01v8":        {"model": "sky130_fd_pr__nfet_01v8", "polarity": 1,
                         "vds": 0.35, "vsb": 0.0, "lengths": (1.41, 2.83, 5.66)},
}
RES_LENGTHS = (20.0, 100.0, 200.0)
VGS_STEP = 0.01
VGS_STOP = 1.8


class TableError(RuntimeError):
    pass


# ---- decks -----------------------------------------------------------------

def _width(device):
    return DEVICES[device].get("width", TABLE_WIDTH)


def _conditions(device):
    spec = DEVICES[device]
    return spec.get("corner", "tt"), spec.get("temp", TEMPERATURE)


def table_deck(device, length, name):
    spec = DEVICES[device]
    sign = spec["polarity"]
    model = spec["model"]
    width = _width(device)
    corner, temperature = _conditions(device)
    inner = f"@m.xm.m{model}"
    vectors = " ".join(f"{inner}[{key}]" for key in KEYS)
    lines = [f"* gm/ID table of {model} at l = {length} um, {corner}",
             *spice.model_lines(corner),
             ".option sparse",
             f".temp {temperature}",
             f"VD d 0 {sign * spec['vds']}",
             "VG g 0 0",
             f"VB b 0 {-sign * spec['vsb']}",
             f"XM d g 0 b {model} w={width} l={length} nf=1 "
             f"ad={width * 0.29:.4f} as={width * 0.29:.4f} "
             f"pd={2 * (width + 0.29):.4f} ps={2 * (width + 0.29):.4f}",
             ".control",
             "set num_threads=1",
             f"save {vectors}",
             f"dc VG 0 {sign * VGS_STOP} {sign * VGS_STEP}",
             f"wrdata {name}.txt {vectors}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def resistor_deck():
    lines = ["* res_high_po resistance against length", *spice.model_lines("tt"),
             ".option sparse", f".temp {TEMPERATURE}"]
    for index, length in enumerate(RES_LENGTHS):
        lines += [f"V{index} a{index} 0 1",
                  f"XR{index} a{index} 0 0 sky130_fd_pr__res_high_po "
                  f"w={RES_WIDTH} l={length}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let r{index} = -1/i(V{index})" for index in range(len(RES_LENGTHS))]
    lines += ["print " + " ".join(f"r{index}" for index in range(len(RES_LENGTHS))),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- runs ------------------------------------------------------------------

def _table_job(device, length):
    def job(folder):
        name = f"table_{device}_{str(length).replace('.', 'p')}"
        spice.run_deck(table_deck(device, length, name), folder, name)
        rows = int(round(VGS_STOP / VGS_STEP)) + 1
        vgs, columns = spice.read_columns(folder / f"{name}.txt", len(KEYS), rows)
        ident, gm, gds, gmbs, vdsat, cgg = np.abs(columns).T
        width = _width(device)
        return {"device": device, "length": length, "vgs": np.abs(vgs).tolist(),
                "id_w": (ident / width).tolist(), "gm_id": (gm / ident).tolist(),
                "gds_id": (gds / ident).tolist(), "gmb_gm": (gmbs / gm).tolist(),
                "vdsat": vdsat.tolist(), "cgg_w": (cgg / width).tolist()}
    return job


def _resistor_job(folder):
    output = spice.run_deck(resistor_deck(), folder, "table_res_high_po")
    names = [f"r{index}" for index in range(len(RES_LENGTHS))]
    values = spice.read_scalars(output, names)
    resistance = np.array([values[name] for name in names])
    slope, offset = np.polyfit(RES_LENGTHS, resistance, 1)
    worst = np.max(np.abs(offset + slope * np.array(RES_LENGTHS) - resistance) / resistance)
    if worst > 1e-3:
        raise TableError(f"res_high_po is not linear in length (error {worst:.2%})")
    return {"ohm_per_um": float(slope), "ohm_offset": float(offset)}


def _settings():
    return {"devices": DEVICES, "width": TABLE_WIDTH, "res_width": RES_WIDTH,
            "res_lengths": RES_LENGTHS, "temperature": TEMPERATURE, "keys": KEYS,
            "step": VGS_STEP, "stop": VGS_STOP,
            "models": {corner: spice.model_lines(corner) for corner in ("tt", "ss_high")}}


def load_tables(workers):
    settings = json.dumps(_settings(), sort_keys=True)
    key = hashlib.sha256(settings.encode()).hexdigest()
    cache = spice.BUILD / "tables.json"
    if cache.is_file():
        stored = json.loads(cache.read_text())
        if stored.get("key") == key:
            return Tables(stored)

    jobs = [_table_job(device, length)
            for device, spec in DEVICES.items() for length in spec["lengths"]]
    jobs.append(_resistor_job)
    results = spice.run_pool(jobs, workers, "worker")
    stored = {"generated_by": "flow/tables.py", "key": key,
              "curves": results[:-1], "resistor": results[-1]}
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps(stored))
    return Tables(stored)


# ---- look-up ---------------------------------------------------------------

class Tables:
    def __init__(self, stored):
        self.curves = {(curve["device"], curve["length"]): curve
                       for curve in stored["curves"]}
        self.resistor = stored["resistor"]

    def width(self, device):
        return _width(device)

    def lengths(self, device):
        return sorted(length for name, length in self.curves if name == device)

    def _curve(self, device, length):
        curve = self.curves.get((device, length))
        if curve is None:
            raise TableError(f"no table for {device} at l = {length}")
        return curve

    def _branch(self, curve):
        """Points above the weak-inversion peak of gm/ID, ordered by rising gm/ID.

        The walk starts at the strongest inversion and stops where gm/ID no
        longer rises, so a kink below threshold cannot fold the curve.
        """
        ratio = np.array(curve["gm_id"])
        density = np.array(curve["id_w"])
        end = len(ratio) - 1
        while end > 0 and density[end] <= 1e-15:
            end -= 1
        start = end
        while start > 0 and density[start - 1] > 1e-15 and ratio[start - 1] > ratio[start]:
            start -= 1
        if end - start < 2:
            raise TableError(f"{curve['device']} at l = {curve['length']}: no usable branch")
        order = slice(end, start - 1 if start > 0 else None, -1)
        return {key: np.array(curve[key])[order]
                for key in ("vgs", "id_w", "gm_id", "gds_id", "gmb_gm", "vdsat", "cgg_w")}

    def at_gm_id(self, device, length, gm_id):
        branch = self._branch(self._curve(device, length))
        ratios = branch["gm_id"]
        if not ratios[0] <= gm_id <= ratios[-1]:
            raise TableError(f"{device} at l = {length} reaches gm/ID "
                             f"{ratios[0]:.2f} to {ratios[-1]:.2f}, not {gm_id}")
        point = {"gm_id": gm_id}
        for key in ("vgs", "gds_id", "gmb_gm", "vdsat", "cgg_w"):
            point[key] = float(np.interp(gm_id, ratios, branch[key]))
        point["id_w"] = float(np.exp(np.interp(gm_id, ratios, np.log(branch["id_w"]))))
        return point

    def at_density(self, device, length, id_w):
        branch = self._branch(self._curve(device, length))
        logs = np.log(branch["id_w"])[::-1]
        if not logs[0] <= np.log(id_w) <= logs[-1]:
            raise TableError(f"{device} at l = {length}: current density {id_w:.3g} A/um "
                             "is outside the table")
        return {key: float(np.interp(np.log(id_w), logs, branch[key][::-1]))
                for key in ("vgs", "gm_id", "gds_id", "gmb_gm", "vdsat", "cgg_w")}

    def at_current_density(self, device, length, id_w):
        return self.at_density(device, length, id_w)["gm_id"]

    def gm_id_range(self, device, length):
        ratios = self._branch(self._curve(device, length))["gm_id"]
        return float(ratios[0]), float(ratios[-1])

    def id_curve(self, device, length):
        """Gate voltage against current density over the whole sweep."""
        curve = self._curve(device, length)
        density = np.array(curve["id_w"])
        keep = density > 1e-15
        return np.array(curve["vgs"])[keep], density[keep]

    def resistance(self, length):
        return self.resistor["ohm_offset"] + self.resistor["ohm_per_um"] * length

    def resistor_length(self, ohms, segments=1):
        """Total length of a resistor drawn as equal segments in series, each
        with its own contact resistance."""
        return (ohms - segments * self.resistor["ohm_offset"]) / self.resistor["ohm_per_um"]
