# -----------------------------------------------------------------------------
# tester.py
# Production trim routine run on the transistor netlist
# -----------------------------------------------------------------------------
"""The trim bench of the sign-off configuration runs this module as a command.
It searches the trim code of the run's bandwidth mode as the production tester
does, at 1.8 V and 27 C, on transient tones, and then measures the cutoff at
that code by AC at the run's own supply."""

import math
import os
import re
import sys
from pathlib import Path

from mellowpass import measure
from mellowpass.model import ModelError, mode_scale
from mellowpass.post import pins, response
from mellowpass.spicedata import SimulationError, run_deck

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "mellowpass.spice"
FIXTURE = ROOT / "benches" / "fixture.sp"

TRIM_SUPPLY = 1.8
TARGET_HZ = 200e3
REFERENCE_HZ = 10e3

# ---- tones ---------------------------------------------------------------------
# The reference gain is measured once, on one period of the reference tone at
# the search's first code. At a twentieth of the cutoff it moves by 1.3 mdB from
# code 0 to code 31 (tt, 1.62 V), well inside the 0.12 to 0.21 dB that a code
# step moves the target gain near the trimmed codes. Each search step then runs
# the target tone alone over a few periods. The trim pins hold the code from
# the operating point on, so only the tone's own onset has to settle, within a
# few time constants of the filter.
# The 50 kHz mode stretches every time by four and divides every frequency.
TONE_AMPLITUDE    = 0.025
SETTLE            = 20e-6
TARGET_PERIODS    = 4
TARGET_STEP       = 50e-9
REFERENCE_PERIODS = 1
REFERENCE_STEP    = 100e-9
REFERENCE_CODE    = 16
AC_START          = 5e3
AC_STOP           = 2e6


# ---- mismatch probes -----------------------------------------------------------
# MELLOWPASS_PROBE may name device vectors, separated by spaces, that every deck
# prints and the tester copies to its output, to show that the search and the
# check of one sample see the same mismatch draw. Device vectors exist on the
# schematic only, because extraction renumbers the devices.
PROBE = "MELLOWPASS_PROBE"


class TesterError(RuntimeError):
    pass


def bandwidth_mode():
    """The run's bandwidth mode from SIGNOFF_BW50, 0 (200 kHz) where it is unset.

    signoff writes a parameter given on its command line as a float, so "1.0"
    is read as 1. Any value other than 0 or 1 fails."""
    value = os.environ.get("SIGNOFF_BW50")
    if value is None:
        return 0
    try:
        number = float(value)
    except ValueError:
        number = math.nan
    if number not in (0.0, 1.0):
        raise TesterError(f"SIGNOFF_BW50 is {value!r}, expected 0 or 1")
    return int(number)


def scale(bw50):
    try:
        return mode_scale(bw50)
    except ModelError as error:
        raise TesterError(str(error)) from None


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


def trim_pins(code):
    """Control lines that hold the code on the trim pins from time zero, in
    place of the fixture's load of the code at 12 us."""
    lines = []
    for bit in range(5):
        level = TRIM_SUPPLY * (code >> bit & 1)
        lines.append(f"alter @vt{bit}[pwl] = [ 0 {level:g} 1 {level:g} ]")
    return "\n".join(lines)


def tone_db(folder, name, code, bw50, frequency, periods, step):
    """Gain in dB of one differential tone at one code, fitted over the last
    whole periods of a record that first lets the tone's onset settle."""
    stop = SETTLE / scale(bw50) + periods / frequency
    simulate(folder, name, f"""
.param vdd={TRIM_SUPPLY}
.param code={code}
.param bw50={bw50}
VP SP 0 SIN(0.9 {TONE_AMPLITUDE} {frequency:g})
VN SN 0 SIN(0.9 {-TONE_AMPLITUDE} {frequency:g})
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
{trim_pins(code)}
tran {step:g} {stop:g} 0 {step:g}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(inp) v(inn) v(outp) v(outn)
.endc""")
    time, vin, vout = pins(folder / f"{name}.txt")
    return measure.gain_db(time, vin, vout, frequency, periods=periods)


def reference_db(folder, bw50, code=REFERENCE_CODE):
    """Gain at the mode's reference (10 kHz, or 2.5 kHz at 50 kHz)."""
    factor = scale(bw50)
    return tone_db(folder, f"reference_{code}", code, bw50, REFERENCE_HZ * factor,
                   REFERENCE_PERIODS, REFERENCE_STEP / factor)


def target_db(folder, code, bw50):
    """Gain at the mode's target (200 kHz, or 50 kHz at 50 kHz)."""
    factor = scale(bw50)
    return tone_db(folder, f"target_{code}", code, bw50, TARGET_HZ * factor,
                   TARGET_PERIODS, TARGET_STEP / factor)


def ac_cutoff(folder, code, bw50):
    """Cutoff at one code by AC at the run's supply, against the mode's reference."""
    factor = scale(bw50)
    name = f"ac_{code}"
    simulate(folder, name, f"""
.param code={code}
.param bw50={bw50}
VP SP 0 DC 0.9 AC 0.5
VN SN 0 DC 0.9 AC -0.5
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
ac dec 50 {AC_START * factor:g} {AC_STOP * factor:g}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(inp) v(inn) v(outp) v(outn)
.endc""")
    return measure.cutoff(*response(folder / f"{name}.txt"), REFERENCE_HZ * factor)


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise SystemExit(f"{name} is not set: the tester runs as a sign-off command bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    bw50 = bandwidth_mode()

    passband = reference_db(folder, bw50)
    print(f"reference gain at code {REFERENCE_CODE}: {passband:+.4f} dB")
    code, log = measure.bracket_search(lambda trial: target_db(folder, trial, bw50) - passband)
    for trial, gain in log:
        print(f"search code {trial:2d}: {gain:+.3f} dB")
    cutoff = ac_cutoff(folder, code, bw50)
    print(f"bw50 = {bw50}")
    print(f"code = {code}")
    print(f"fc_khz = {cutoff / 1e3:.6g}")
    print(f"fc_error_pct = {(cutoff / (TARGET_HZ * scale(bw50)) - 1) * 100:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (TesterError, ValueError) as error:
        sys.exit(f"trim failed: {error}")
