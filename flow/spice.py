# -----------------------------------------------------------------------------
# spice.py
# ngspice runs, worker folders and output parsing
# -----------------------------------------------------------------------------

import os
import queue
import re
import subprocess
import threading
import warnings
from pathlib import Path

import numpy as np

from mellowpass.spicedata import SpiceDataError, read_figures

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "flow"


class SimulationError(RuntimeError):
    pass


# ---- model library ---------------------------------------------------------

def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise SimulationError(f"no sky130.lib.spice under {folder}")
    return folder


def model_lines(corner="tt"):
    folder = kit_folder()
    if corner == "tt":
        return [f".lib {folder / 'sky130.lib.spice'} tt"]

    # The kit has no section with slow devices and high passives together, so
    # the slow corner is composed from the same files its sections include.
    if corner == "ss_high":
        continuous = folder / "continuous"
        lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
                 ".param process_mc_factor=1 mismatch_factor=1"]
        for name in ("parameters_fet_ss", "parameters_res_high",
                     "parameters_cap_high", "models_global", "models_fet",
                     "models_bjt", "models_diodes", "models_resistors",
                     "models_capacitors"):
            lines.append(f".include {continuous / (name + '.spice')}")
        return lines
    raise ValueError(f"unknown corner {corner}")


def mismatch_coefficients():
    text = (kit_folder() / "continuous" / "models_global.spice").read_text()
    names = {"nfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
             "pfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
             "nfet_01v8": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
             "pfet_01v8": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
             "res_high_po": "sw_mm_sky130_fd_pr__res_high_po"}
    found = {}
    for key, name in names.items():
        match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise SimulationError(f"{name} not found in models_global.spice")
        found[key] = float(match.group(1))
    return found


# ---- single run ------------------------------------------------------------

FAULT = re.compile(r"(?i)\b(error|fail(ed|ure)?|singular|too small|abort(ed)?|"
                   r"interrupted|warning|cannot|could not|unknown)\b")


def run_deck(text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit status {result.returncode}")
    faults = [line for line in output.splitlines() if FAULT.search(line)]
    if faults:
        raise SimulationError(f"{deck}: " + " | ".join(faults[:5]))
    return output


def read_scalars(output, names):
    try:
        return read_figures(output, names)
    except SpiceDataError as error:
        raise SimulationError(str(error)) from None


def read_columns(path, vectors, rows=None):
    """Read a wrdata file, which holds one (scale, value) pair per vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing simulator output {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except ValueError as fault:
        raise SimulationError(f"garbled simulator output {path}: {fault}") from None
    if data.shape[0] == 0 or data.shape[1] != 2 * vectors:
        raise SimulationError(f"{path}: expected {2 * vectors} columns, "
                              f"found shape {data.shape}")
    if rows is not None and data.shape[0] != rows:
        raise SimulationError(f"{path}: expected {rows} rows, found {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite values")
    return data[:, 0], data[:, 1::2]


# ---- worker pool -----------------------------------------------------------

def run_pool(jobs, workers, label):
    """Run jobs (callables taking a folder) on threads, one folder a worker.

    Each job starts one ngspice process at a time, so the number of workers is
    also the number of simulator processes.
    """
    if workers < 1:
        raise ValueError("at least one worker is needed")
    pending = queue.Queue()
    for index, job in enumerate(jobs):
        pending.put((index, job))
    results = [None] * len(jobs)
    faults = []

    def work(number):
        folder = BUILD / f"{label}{number}"
        folder.mkdir(parents=True, exist_ok=True)
        while not faults:
            try:
                index, job = pending.get_nowait()
            except queue.Empty:
                return
            try:
                results[index] = job(folder)
            except Exception as fault:
                faults.append((index, fault))

    threads = [threading.Thread(target=work, args=(number,))
               for number in range(min(workers, max(len(jobs), 1)))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if faults:
        index, fault = sorted(faults, key=lambda item: item[0])[0]
        raise SimulationError(f"job {index} failed: {fault}") from fault
    return results
