# -----------------------------------------------------------------------------
# test_commonmode.py
# Figures of the cmfb and startup benches on synthetic records
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from mellowpass import commonmode, measure
from mellowpass.measure import MeasureError
from mellowpass.spicedata import SpiceDataError

V1_CELLS = (1, 2, 4)
V2_CELLS = (3,)


# ---- record writers ----------------------------------------------------------
# Files in the layout of ngspice wrdata with wr_singlescale and wr_vecnames

def write_wrdata(path, scale_name, scale, vectors):
    header = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values.astype(float))
    lines = [" ".join(f"{name:<16}" for name in header)]
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_mode(folder, bw50=0, extra=""):
    """The deck's log, which names its bandwidth mode."""
    (folder / "run.log").write_text(f"bw50 = {bw50:.6e}\n{extra}")


def log_grid(start, stop, per_decade):
    exponents = np.arange(round(start * per_decade), round(stop * per_decade) + 1)
    return 10.0 ** (exponents / per_decade)


FREQUENCY = log_grid(3, 9, 50)


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def write_probe(folder, node, cells, loop_gain, frequency=FREQUENCY, current_frequency=None):
    # Any split between the two runs that satisfies 1 / (1 + L) = 1 + v + i
    current = 1e-3 * (1 + 1j * frequency / 1e6)
    voltage = 1.0 / (1.0 + loop_gain) - 1.0 - current
    write_wrdata(folder / f"cmfb_{node}_voltage.txt", "frequency", frequency,
                 {f"v(cm{cell})": voltage for cell in cells})
    write_wrdata(folder / f"cmfb_{node}_current.txt", "frequency",
                 frequency if current_frequency is None else current_frequency,
                 {f"i(vpr{cell})": -current for cell in cells})


def write_levels(folder, v1=0.897, v2=0.902, v1_start=None, v1_slope=0.0):
    time = np.linspace(0.0, 300e-6, 3001)
    ripple = 0.1 * np.sin(2 * math.pi * 200e3 * time)
    level = np.full(time.size, v1) + v1_slope * (time - time[-1])
    if v1_start is not None:
        level[0] = v1_start
    write_wrdata(folder / "cmfb_tran.txt", "time", time, {
        "v(xdut.v1p)": level + ripple,
        "v(xdut.v1n)": level - ripple,
        "v(outp)": v2 + ripple,
        "v(outn)": v2 - ripple,
    })


V1_LOOP = two_pole(FREQUENCY, 200.0, 5e3, 5e6)
V2_LOOP = two_pole(FREQUENCY, 150.0, 1e3, 2e6)


@pytest.fixture
def cmfb_folder(tmp_path):
    write_mode(tmp_path)
    write_probe(tmp_path, "v1", V1_CELLS, V1_LOOP)
    write_probe(tmp_path, "v2", V2_CELLS, V2_LOOP)
    write_levels(tmp_path)
    return tmp_path


# ---- cmfb bench --------------------------------------------------------------

def test_cmfb_figures(cmfb_folder):
    figures = commonmode.cmfb(cmfb_folder)
    v1_margin = measure.phase_margin(FREQUENCY, V1_LOOP)
    v2_margin = measure.phase_margin(FREQUENCY, V2_LOOP)

    assert figures["pm_deg"] == pytest.approx([v1_margin, v2_margin], abs=1e-6)
    assert figures["pm_v1_deg"] == pytest.approx(v1_margin, abs=1e-6)
    assert figures["pm_v2_deg"] == pytest.approx(v2_margin, abs=1e-6)
    assert figures["vocm_v"] == pytest.approx([0.897, 0.902], abs=1e-6)
    assert 30 < v1_margin < 80 and v2_margin > v1_margin


def unity_frequency(gain, first, second):
    return brentq(lambda f: abs(two_pole(f, gain, first, second)) - 1.0, 1e3, 1e9)


def test_cmfb_gain_and_crossover(cmfb_folder):
    figures = commonmode.cmfb(cmfb_folder)
    v1_gain = 20 * math.log10(200.0 / math.sqrt(1 + (1e3 / 5e3) ** 2) / math.sqrt(1 + (1e3 / 5e6) ** 2))
    v2_gain = 20 * math.log10(150.0 / math.sqrt(2) / math.sqrt(1 + (1e3 / 2e6) ** 2))

    assert figures["gain_db"] == pytest.approx([v1_gain, v2_gain], abs=0.01)
    assert figures["gain_v1_db"] > figures["gain_v2_db"]
    assert figures["crossover_khz"] == pytest.approx(
        [unity_frequency(200.0, 5e3, 5e6) / 1e3, unity_frequency(150.0, 1e3, 2e6) / 1e3], rel=5e-3)
    assert figures["crossover_v1_khz"] > figures["crossover_v2_khz"]


def test_cmfb_gain_figures_follow_each_node(tmp_path):
    # the nodes swapped, so a mix-up of v1 and v2 shows
    write_mode(tmp_path)
    write_probe(tmp_path, "v1", V1_CELLS, V2_LOOP)
    write_probe(tmp_path, "v2", V2_CELLS, V1_LOOP)
    write_levels(tmp_path)
    figures = commonmode.cmfb(tmp_path)

    assert figures["gain_v1_db"] < figures["gain_v2_db"]
    assert figures["crossover_v1_khz"] < figures["crossover_v2_khz"]


def test_cmfb_50k_mode_reads_the_gain_at_250_hz(tmp_path):
    frequency = log_grid(2, 9, 50)
    write_mode(tmp_path, bw50=1)
    write_probe(tmp_path, "v1", V1_CELLS, two_pole(frequency, 200.0, 200.0, 5e6), frequency)
    write_probe(tmp_path, "v2", V2_CELLS, two_pole(frequency, 150.0, 100.0, 2e6), frequency)
    write_levels(tmp_path)
    figures = commonmode.cmfb(tmp_path)

    v1_gain = 20 * math.log10(200.0 / math.sqrt(1 + (250 / 200.0) ** 2) / math.sqrt(1 + (250 / 5e6) ** 2))
    assert figures["gain_v1_db"] == pytest.approx(v1_gain, abs=0.01)


def test_cmfb_without_the_mode_fails(cmfb_folder):
    (cmfb_folder / "run.log").unlink()
    with pytest.raises(SpiceDataError):
        commonmode.cmfb(cmfb_folder)


def test_cmfb_with_an_unknown_mode_fails(cmfb_folder):
    write_mode(cmfb_folder, bw50=0.5)
    with pytest.raises(SpiceDataError):
        commonmode.cmfb(cmfb_folder)


# ---- cell_cmfb bench -----------------------------------------------------------

def write_cell(folder, loop_gain, start=None):
    write_mode(folder)
    write_probe(folder, "v1", (1,), loop_gain)
    for run in ("voltage", "current"):
        (folder / f"cmfb_v1_{run}.txt").rename(folder / f"cell_cmfb_{run}.txt")
    time = np.linspace(0.0, 300e-6, 3001)
    level = np.full(time.size, 0.896)
    if start is not None:
        level[0] = start
    write_wrdata(folder / "cell_cmfb_tran.txt", "time", time,
                 {"v(outp)": level + 0.01, "v(outn)": level - 0.01})


def test_cell_cmfb_figures(tmp_path):
    write_cell(tmp_path, V2_LOOP)
    figures = commonmode.cell_cmfb(tmp_path)

    assert figures["pm_deg"] == pytest.approx(measure.phase_margin(FREQUENCY, V2_LOOP), abs=1e-6)
    assert figures["gain_db"] == pytest.approx(
        20 * math.log10(150.0 / math.sqrt(2) / math.sqrt(1 + (1e3 / 2e6) ** 2)), abs=0.01)
    assert figures["ugf_khz"] == pytest.approx(unity_frequency(150.0, 1e3, 2e6) / 1e3, rel=5e-3)
    assert figures["vocm_v"] == pytest.approx(0.896, abs=1e-6)


def test_cell_cmfb_fails_on_bad_records(tmp_path):
    write_cell(tmp_path, V2_LOOP * 1e-3)
    with pytest.raises(MeasureError, match="0 dB"):
        commonmode.cell_cmfb(tmp_path)

    write_cell(tmp_path, V2_LOOP, start=0.95)
    with pytest.raises(MeasureError, match="operating point"):
        commonmode.cell_cmfb(tmp_path)

    write_cell(tmp_path, V2_LOOP)
    (tmp_path / "cell_cmfb_tran.txt").unlink()
    with pytest.raises(SpiceDataError, match="no such file"):
        commonmode.cell_cmfb(tmp_path)


def test_cmfb_missing_file_raises(cmfb_folder):
    (cmfb_folder / "cmfb_v2_current.txt").unlink()
    with pytest.raises(SpiceDataError, match="no such file"):
        commonmode.cmfb(cmfb_folder)


def test_cmfb_garbled_file_raises(cmfb_folder):
    path = cmfb_folder / "cmfb_v1_voltage.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceDataError, match="non-numeric"):
        commonmode.cmfb(cmfb_folder)


def test_cmfb_frequency_mismatch_raises(cmfb_folder):
    write_probe(cmfb_folder, "v1", V1_CELLS, V1_LOOP, current_frequency=FREQUENCY * 1.01)
    with pytest.raises(MeasureError, match="differ in frequency"):
        commonmode.cmfb(cmfb_folder)


def test_cmfb_loop_below_0_db_raises(cmfb_folder):
    # one loop of three broken while the others stay closed
    single = V1_LOOP / 3
    write_probe(cmfb_folder, "v1", V1_CELLS, single / (1 + 2 * single))
    with pytest.raises(MeasureError, match="0 dB"):
        commonmode.cmfb(cmfb_folder)


def test_cmfb_positive_feedback_raises(cmfb_folder):
    write_probe(cmfb_folder, "v2", V2_CELLS, -V2_LOOP)
    with pytest.raises(MeasureError, match="not negative feedback"):
        commonmode.cmfb(cmfb_folder)


def test_cmfb_drifting_level_raises(cmfb_folder):
    write_levels(cmfb_folder, v1_slope=500.0)
    with pytest.raises(MeasureError, match="not settled"):
        commonmode.cmfb(cmfb_folder)


def test_cmfb_unsettled_operating_point_raises(cmfb_folder):
    write_levels(cmfb_folder, v1_start=0.95)
    with pytest.raises(MeasureError, match="operating point"):
        commonmode.cmfb(cmfb_folder)


# ---- startup bench -----------------------------------------------------------

def write_startup(folder, v1, v2, differential, stop=400e-6, step=20e-9):
    time = np.arange(1, round(stop / step) + 1) * step
    write_wrdata(folder / "startup.txt", "time", time, {
        "v(xdut.xcore.v1p)": v1(time),
        "v(xdut.xcore.v1n)": v1(time),
        "v(outp)": v2(time) + 0.5 * differential(time),
        "v(outn)": v2(time) - 0.5 * differential(time),
    })


def rising(final, tau):
    return lambda time: final * (1 - np.exp(-time / tau))


def decaying(start, tau):
    return lambda time: start * np.exp(-time / tau)


@pytest.mark.parametrize("differential_tau, expected_us", [
    (8e-6,  5.0 * math.log(90.0)),
    (12e-6, 12.0 * math.log(10.0)),
])
def test_startup_settle_time(tmp_path, differential_tau, expected_us):
    write_startup(tmp_path, rising(0.9, 3e-6), rising(0.9, 5e-6),
                  decaying(0.1, differential_tau))
    figures = commonmode.startup(tmp_path)
    assert figures["settle_us"] == pytest.approx(expected_us, rel=1e-4)


def test_startup_latched_common_mode_raises(tmp_path):
    write_startup(tmp_path, rising(0.9, 3e-6), rising(0.3, 5e-6), decaying(0.0, 1e-6))
    with pytest.raises(MeasureError, match="outside 0.85 to 0.95"):
        commonmode.startup(tmp_path)


def test_startup_ringing_to_the_end_raises(tmp_path):
    def ringing(time):
        return 0.9 + 0.02 * np.sin(2 * math.pi * 50e3 * time)
    write_startup(tmp_path, rising(0.9, 3e-6), ringing, decaying(0.0, 1e-6))
    with pytest.raises(MeasureError, match="never settles"):
        commonmode.startup(tmp_path)


def test_startup_missing_file_raises(tmp_path):
    with pytest.raises(SpiceDataError, match="no such file"):
        commonmode.startup(tmp_path)


# ---- settling and averaging --------------------------------------------------

def test_settle_time_interpolates_the_band_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.5, 0.95, 1.0, 1.0])
    # The error rises from -0.5 to -0.05 in the second step and meets -0.1 at 0.4 / 0.45 of it.
    assert commonmode.settle_time(time, values, 1.0, 0.1) == pytest.approx(1 + 0.4 / 0.45)


def test_window_mean_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    values = 2.0 * time
    # Mean of 2 t over the last 4 s, from 6 s to 10 s
    assert commonmode.window_mean(time, values, 4.0) == pytest.approx(16.0)
    with pytest.raises(MeasureError, match="shorter"):
        commonmode.window_mean(time, values, 20.0)


# ---- mode bench ----------------------------------------------------------------

RISE_S, FALL_S, STOP_S = 300e-6, 700e-6, 1100e-6


def write_mode_change(folder, tau_differential, tau_common, final_50k=0.097, final_200k=0.098,
                      common_step=0.05, wobble=0.0, end=STOP_S, common_final=0.9, common_wobble=0.0):
    """Output after BW50 rises and falls, each step an exponential approach."""
    write_mode(folder, extra=f"rise_s = {RISE_S:.6e}\nfall_s = {FALL_S:.6e}\n")
    time = np.arange(0.0, end + 1e-9, 100e-9)
    differential = np.full(time.size, final_200k)
    common = np.full(time.size, 0.9)
    for start, stop, before, after in ((RISE_S, FALL_S, final_200k, final_50k),
                                       (FALL_S, end + 1, final_50k, final_200k)):
        inside = (time >= start) & (time < stop)
        elapsed = time[inside] - start
        differential[inside] = after + (before - after + 0.02) * np.exp(-elapsed / tau_differential)
        common[inside] = common_final + common_step * np.exp(-elapsed / tau_common)
    differential += wobble * np.sin(2 * np.pi * 50e3 * time)
    common += common_wobble * np.sin(2 * np.pi * 50e3 * time)
    write_wrdata(folder / "mode.txt", "time", time,
                 {"v(outp)": common + differential / 2, "v(outn)": common - differential / 2})


def test_mode_settling_takes_the_slower_of_output_and_common_mode(tmp_path):
    write_mode_change(tmp_path, tau_differential=10e-6, tau_common=20e-6)
    figures = commonmode.mode(tmp_path)
    rise_differential = 10e-6 * math.log((0.098 - 0.097 + 0.02) / 1e-3)
    common = 20e-6 * math.log(0.05 / 5e-3)
    assert figures["settle_rise_us"] == pytest.approx(max(rise_differential, common) * 1e6, rel=0.01)
    assert figures["settle_us"] == pytest.approx([figures["settle_rise_us"], figures["settle_fall_us"]])
    assert figures["vout_50k_mv"] == pytest.approx(97.0, abs=0.01)
    assert figures["vout_200k_mv"] == pytest.approx(98.0, abs=0.01)


def test_mode_settling_in_both_orders(tmp_path):
    write_mode_change(tmp_path, tau_differential=40e-6, tau_common=5e-6)
    slow = commonmode.mode(tmp_path)["settle_rise_us"]
    write_mode_change(tmp_path, tau_differential=5e-6, tau_common=40e-6)
    assert commonmode.mode(tmp_path)["settle_rise_us"] == pytest.approx(slow * math.log(10) /
                                                                        math.log(21), rel=0.02)


def test_mode_fall_settling_is_timed_from_the_fall(tmp_path):
    # 800 us after the fall leaves the final value within nanovolts
    write_mode_change(tmp_path, tau_differential=40e-6, tau_common=5e-6, end=FALL_S + 800e-6)
    figures = commonmode.mode(tmp_path)
    # 19 mV step to a 1 mV band, the common mode is in its band after 11.5 us
    assert figures["settle_fall_us"] == pytest.approx(40 * math.log(19), abs=0.01)
    assert figures["vout_200k_mv"] == pytest.approx(98.0, abs=1e-4)


def test_mode_output_that_never_settles_fails(tmp_path):
    write_mode_change(tmp_path, tau_differential=10e-6, tau_common=10e-6, wobble=5e-3)
    with pytest.raises(MeasureError, match="never settles"):
        commonmode.mode(tmp_path)


def test_mode_common_mode_settles_to_its_own_level(tmp_path):
    # A part whose common mode ends 7 mV below 0.9 V, as mismatch can leave it
    write_mode_change(tmp_path, tau_differential=1e-6, tau_common=20e-6, common_final=0.893)
    figures = commonmode.mode(tmp_path)
    assert figures["settle_rise_us"] == pytest.approx(20 * math.log(0.05 / 5e-3), rel=0.01)
    assert figures["vocm_50k_v"] == pytest.approx(0.893, abs=1e-6)
    assert figures["vocm_200k_v"] == pytest.approx(0.893, abs=1e-6)


def test_mode_common_mode_that_never_settles_fails(tmp_path):
    write_mode_change(tmp_path, tau_differential=10e-6, tau_common=10e-6, common_wobble=10e-3)
    with pytest.raises(MeasureError, match="never settles"):
        commonmode.mode(tmp_path)


def test_mode_without_its_edges_fails(tmp_path):
    write_mode_change(tmp_path, tau_differential=10e-6, tau_common=10e-6)
    write_mode(tmp_path)
    with pytest.raises(SpiceDataError):
        commonmode.mode(tmp_path)
