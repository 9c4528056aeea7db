# -----------------------------------------------------------------------------
# tester.py
# Production trim routine run on the transistor netlist
# -----------------------------------------------------------------------------
"""The trim bench of the sign-off configuration runs this module as a command.
It searches the trim code as the production tester does, at 1.8 V and 27 C, on
transient tones, and then measures the cutoff at that code by AC at the run's
own supply."""

import os
import re
import sys
from pathlib import Path

from mellowpass import measure
from mellowpass.post import pins, response
from mellowpass.spicedata import SimulationError, run_deck

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "mellowpass.spice"
FIXTURE = ROOT / "benches" / "fixture.sp"

TRIM_SUPPLY = 1.8
TARGET_HZ = 200e3
REFERENCE_HZ = 10e3

# ---- tones ---------------------------------------------------------------------
# Both tones fit whole periods into the last 100 us, after 60 us of settling.
TONE_AMPLITUDE = 0.025
SETTLE = 60e-6
WINDOW = 100e-6
STEP = 50e-9


# ---- mismatch probes -----------------------------------------------------------
# MELLOWPASS_PROBE may name device vectors, separated by spaces, that every deck
# prints and the tester copies to its output, to show that the search and the
# check of one sample see the same mismatch draw. Device vectors exist on the
# schematic only, because extraction renumbers the devices.
PROBE = "MELLOWPASS_PROBE"


class TesterError(RuntimeError):
    pass


def top_level():
    """mellowpass itself, less the .include lines that pull in its leaf cells,
    since the sign-off netlist brings those."""
    lines = [line for line in TOP.read_text().splitlines() if not re.match(r"\s*\.inc", line, re.I)]
    return "\n".join(lines)


def simulate(folder, name, body):
    """Runs one deck in the run folder, and fails on any ngspice error."""
    probes = os.environ.get(PROBE, "").split()
    if probes:
        body = body.replace(".endc", "".join(f"print {probe}\n" for probe in probes) + ".endc")
    try:
        output = run_deck(folder, name, f"* {name}\n.include {os.environ['SIGNOFF_HEADER']}\n"
                                        f".include {os.environ['SIGNOFF_NETLIST']}\n{top_level()}\n"
                                        f".include {FIXTURE}\n{body}\n.end\n")
    except SimulationError as error:
        raise TesterError(str(error)) from None
    for probe in probes:
        print(f"probe {name} {probe} {probed(output, probe)}")


def probed(output, probe):
    """The value that ngspice printed for one vector."""
    found = re.findall(rf"(?im)^\s*{re.escape(probe)}\s*=\s*(\S+)\s*$", output)
    if len(found) != 1:
        raise TesterError(f"{probe} was printed {len(found)} times, expected once")
    return found[0]


def tone_gain_db(folder, code):
    """Gain at 200 kHz over the gain at 10 kHz, from two tones applied at once."""
    name = f"tones_{code}"
    stop = SETTLE + WINDOW
    simulate(folder, name, f"""
.param vdd={TRIM_SUPPLY}
.param code={code}
VP1 SP  SP2 SIN(0 {TONE_AMPLITUDE} {REFERENCE_HZ:g})
VP2 SP2 0   SIN(0.9 {TONE_AMPLITUDE} {TARGET_HZ:g})
VN1 SN  SN2 SIN(0 {-TONE_AMPLITUDE} {REFERENCE_HZ:g})
VN2 SN2 0   SIN(0.9 {-TONE_AMPLITUDE} {TARGET_HZ:g})
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
tran {STEP:g} {stop:g} 0 {STEP:g}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(inp) v(inn) v(outp) v(outn)
.endc""")
    time, vin, vout = pins(folder / f"{name}.txt")
    passband = measure.gain_db(time, vin, vout, REFERENCE_HZ, periods=round(WINDOW * REFERENCE_HZ))
    edge = measure.gain_db(time, vin, vout, TARGET_HZ, periods=round(WINDOW * TARGET_HZ))
    return edge - passband


def ac_cutoff(folder, code):
    name = f"ac_{code}"
    simulate(folder, name, f"""
.param code={code}
VP SP 0 DC 0.9 AC 0.5
VN SN 0 DC 0.9 AC -0.5
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
ac dec 50 5k 2meg
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(inp) v(inn) v(outp) v(outn)
.endc""")
    return measure.cutoff(*response(folder / f"{name}.txt"))


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise SystemExit(f"{name} is not set: the tester runs as a sign-off command bench")
    folder = Path(os.environ["SIGNOFF_DIR"])

    code, log = measure.bracket_search(lambda trial: tone_gain_db(folder, trial))
    for trial, gain in log:
        print(f"search code {trial:2d}: {gain:+.3f} dB")
    cutoff = ac_cutoff(folder, code)
    print(f"code = {code}")
    print(f"fc_khz = {cutoff / 1e3:.6g}")
    print(f"fc_error_pct = {(cutoff / TARGET_HZ - 1) * 100:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (TesterError, ValueError) as error:
        sys.exit(f"trim failed: {error}")
