# -----------------------------------------------------------------------------
# commonmode.py
# Common-mode loop margins, levels and startup settling
# -----------------------------------------------------------------------------

import numpy as np

from mellowpass import measure
from mellowpass.loopgain import tian
from mellowpass.measure import MeasureError
from mellowpass.spicedata import mode_scale, read_figures, read_wrdata

# cells whose CMFB loops act on each integrating node
LOOPS = {"v1": (1, 2, 4), "v2": (3,)}

LEVEL_SPAN_S  = 10e-6
SETTLED_V     = 1e-3
FINAL_SPAN_S  = 20e-6
SETTLE_BAND_V = 10e-3
VOCM_MIN_V    = 0.85
VOCM_MAX_V    = 0.95
# at 200 kHz; the 50 kHz mode reads the gain a quarter as high
GAIN_AT_HZ    = 1e3
# mode change: differential output and common mode bands
MODE_DIFFERENTIAL_V = 1e-3
MODE_COMMON_V       = 5e-3

CMFB_NODES = {
    "v1": ("v(xdut.v1p)", "v(xdut.v1n)"),
    "v2": ("v(outp)", "v(outn)"),
}
STARTUP_NODES = {
    "v1": ("v(xdut.xcore.v1p)", "v(xdut.xcore.v1n)"),
    "v2": ("v(outp)", "v(outn)"),
}


# ---- loop gain ---------------------------------------------------------------

def probe_loop_gain(voltage_path, current_path, cells):
    """Frequency and loop gain of the loops broken together at the given cells.

    Every probe carries the same injection, so the node voltages and probe
    currents are averaged over the cells before the Tian combination.
    """
    voltages = read_wrdata(voltage_path, [f"v(cm{cell})" for cell in cells])
    currents = read_wrdata(current_path, [f"i(vpr{cell})" for cell in cells])
    frequency = voltages["frequency"]
    if not np.array_equal(frequency, currents["frequency"]):
        raise MeasureError(f"{voltage_path} and {current_path} differ in frequency")

    node_voltage = np.mean([voltages[f"v(cm{cell})"] for cell in cells], axis=0)
    # ngspice counts the probe current from LGk through the source into CMk.
    probe_current = -np.mean([currents[f"i(vpr{cell})"] for cell in cells], axis=0)
    return frequency, tian(node_voltage, probe_current)


def margin(frequency, loop_gain):
    # A positive-feedback loop starts near 180 deg and would read as a wide margin.
    if abs(np.angle(loop_gain[0], deg=True)) >= 90:
        raise MeasureError(
            f"loop gain at {frequency[0]:.6g} Hz has phase "
            f"{np.angle(loop_gain[0], deg=True):.1f} deg, not negative feedback")
    return measure.phase_margin(frequency, loop_gain)


# ---- transient levels --------------------------------------------------------

def window_mean(time, values, span):
    """Time average of a record over its last `span` seconds."""
    start = time[-1] - span
    if start < time[0]:
        raise MeasureError(
            f"record of {time[-1] - time[0]:.6g} s is shorter than {span:.6g} s")
    inside = time > start
    window_time = np.concatenate(([start], time[inside]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside]))
    return float(np.trapezoid(window_values, window_time) / span)


def common_mode(data, pair):
    positive, negative = pair
    return 0.5 * (data[positive] + data[negative])


def settled_level(time, level, name):
    mean = window_mean(time, level, LEVEL_SPAN_S)
    window = time >= time[-1] - LEVEL_SPAN_S
    swing = np.max(np.abs(level[window] - mean))
    if swing > SETTLED_V:
        raise MeasureError(
            f"common mode of {name} moves {swing * 1e3:.3g} mV in the last "
            f"{LEVEL_SPAN_S * 1e6:.3g} us, not settled")
    return mean


def operating_level(time, level, name):
    """Settled level of a transient that starts from the AC runs' operating
    point, which must not have moved from it."""
    settled = settled_level(time, level, name)
    drift = level[0] - settled
    if abs(drift) > SETTLED_V:
        raise MeasureError(
            f"common mode of {name} moves {drift * 1e3:.3g} mV from the operating "
            f"point to the end of the transient, so the AC runs saw an unsettled loop")
    return settled


def settle_time(time, values, final, band):
    """Time from zero after which the record stays within band of final.

    The crossing into the band is interpolated between the last sample outside
    and the next one.
    """
    error = values - final
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("record ends outside the settling band, never settles")
    edge = np.copysign(band, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


# ---- benches -----------------------------------------------------------------

def cmfb(folder):
    gain_at = GAIN_AT_HZ * mode_scale(folder)
    margins, gains, crossovers = {}, {}, {}
    for node, cells in LOOPS.items():
        frequency, loop_gain = probe_loop_gain(
            folder / f"cmfb_{node}_voltage.txt", folder / f"cmfb_{node}_current.txt", cells)
        margins[node] = margin(frequency, loop_gain)
        gains[node] = measure.loop_gain_db(frequency, loop_gain, gain_at)
        crossovers[node] = measure.crossover(frequency, loop_gain) / 1e3

    names = [name for pair in CMFB_NODES.values() for name in pair]
    data = read_wrdata(folder / "cmfb_tran.txt", names)
    time = data["time"]
    levels = {}
    for node, pair in CMFB_NODES.items():
        levels[node] = operating_level(time, common_mode(data, pair), node)

    return {
        "pm_deg":           [margins["v1"], margins["v2"]],
        "pm_v1_deg":        margins["v1"],
        "pm_v2_deg":        margins["v2"],
        "gain_db":       [gains["v1"], gains["v2"]],
        "gain_v1_db":    gains["v1"],
        "gain_v2_db":    gains["v2"],
        "crossover_khz":    [crossovers["v1"], crossovers["v2"]],
        "crossover_v1_khz": crossovers["v1"],
        "crossover_v2_khz": crossovers["v2"],
        "vocm_v":           [levels["v1"], levels["v2"]],
        "vocm_v1_v":        levels["v1"],
        "vocm_v2_v":        levels["v2"],
    }


def cell_cmfb(folder):
    """One cell's CMFB loop, broken at VCMFB to VLG, on its share of C1."""
    frequency, loop_gain = probe_loop_gain(
        folder / "cell_cmfb_voltage.txt", folder / "cell_cmfb_current.txt", (1,))
    data = read_wrdata(folder / "cell_cmfb_tran.txt", ["v(outp)", "v(outn)"])
    level = common_mode(data, ("v(outp)", "v(outn)"))
    return {
        "pm_deg":     margin(frequency, loop_gain),
        "gain_db": measure.loop_gain_db(frequency, loop_gain, GAIN_AT_HZ * mode_scale(folder)),
        "ugf_khz":    measure.crossover(frequency, loop_gain) / 1e3,
        "vocm_v":     operating_level(data["time"], level, "the outputs"),
    }


def startup(folder):
    names = [name for pair in STARTUP_NODES.values() for name in pair]
    data = read_wrdata(folder / "startup.txt", names)
    time = data["time"]

    signals = {}
    for node, pair in STARTUP_NODES.items():
        level = common_mode(data, pair)
        final = window_mean(time, level, FINAL_SPAN_S)
        if not VOCM_MIN_V <= final <= VOCM_MAX_V:
            raise MeasureError(
                f"common mode of {node} ends at {final:.4g} V, outside "
                f"{VOCM_MIN_V} to {VOCM_MAX_V} V, so the start has latched")
        signals[f"common mode of {node}"] = level
    signals["differential output"] = data["v(outp)"] - data["v(outn)"]

    latest = 0.0
    for name, values in signals.items():
        final = window_mean(time, values, FINAL_SPAN_S)
        moment = settle_time(time, values, final, SETTLE_BAND_V)
        if moment > time[-1] - FINAL_SPAN_S:
            raise MeasureError(
                f"{name} leaves the {SETTLE_BAND_V * 1e3:.3g} mV band within the last "
                f"{FINAL_SPAN_S * 1e6:.3g} us, never settles")
        latest = max(latest, moment)

    return {"settle_us": latest * 1e6}


def mode(folder):
    """Settling of the differential output and the output common mode after
    BW50 rises and after it falls, each with the host's code for the new mode.

    Each settles to its own mean over the last FINAL_SPAN_S before the next
    change (or the end). Mismatch alone moves a part's common mode by a few
    millivolts (sigma about 3.6 mV), so a band about 0.9 V would time the
    part's offset rather than its settling. The common mode's level is held by
    the common-mode rows instead."""
    edges = read_figures((folder / "run.log").read_text(), ["rise_s", "fall_s"])
    data = read_wrdata(folder / "mode.txt", ["v(outp)", "v(outn)"])
    time = data["time"]
    differential = data["v(outp)"] - data["v(outn)"]
    level = common_mode(data, ("v(outp)", "v(outn)"))
    moments = [edges["rise_s"], edges["fall_s"], time[-1]]
    if not time[0] < moments[0] < moments[1] < moments[2]:
        raise MeasureError(f"mode changes at {moments[:2]} do not lie in order inside the record")

    settled = {}
    for name, start, stop in (("rise", moments[0], moments[1]), ("fall", moments[1], np.inf)):
        inside = (time >= start) & (time < stop)
        segment = time[inside] - start
        final = window_mean(segment, differential[inside], FINAL_SPAN_S)
        final_level = window_mean(segment, level[inside], FINAL_SPAN_S)
        moments_in = []
        for values, target, band in ((differential[inside], final, MODE_DIFFERENTIAL_V),
                                     (level[inside], final_level, MODE_COMMON_V)):
            moment = settle_time(segment, values, target, band)
            if moment > segment[-1] - FINAL_SPAN_S:
                raise MeasureError(
                    f"the output leaves its band within the last {FINAL_SPAN_S * 1e6:.3g} us "
                    f"before the next change after BW50 {name}s, never settles")
            moments_in.append(moment)
        settled[name] = max(moments_in)
        settled[f"{name}_final"] = final
        settled[f"{name}_level"] = final_level

    return {
        "settle_us":       [settled["rise"] * 1e6, settled["fall"] * 1e6],
        "settle_rise_us":  settled["rise"] * 1e6,
        "settle_fall_us":  settled["fall"] * 1e6,
        "vout_50k_mv":     settled["rise_final"] * 1e3,
        "vout_200k_mv":    settled["fall_final"] * 1e3,
        "vocm_50k_v":      settled["rise_level"],
        "vocm_200k_v":     settled["fall_level"],
    }
