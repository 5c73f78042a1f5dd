"""Bench figures from simulation tables"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import (MeasureError, bandwidth_hz, column, crossing_time, dcoc_step_and_reach,
                     gain_table_steps, harmonic_distortion_dbc, integrated_noise, load, loop_gain, peak_db, phase_margin_deg,
                     report, settled_mean, supply_rejection_db, transimpedance_db, value_at, window_mean)

FINE_CODES = (0, 15)
SETTINGS = [(coarse, fine) for coarse in range(4) for fine in FINE_CODES]
THD_INPUT_RMS = 10e-6 / 2 / math.sqrt(2)
VCM = 0.9
LIT_LEVEL_MIN = 0.1


def supply(name):
    """Supply voltage of the corner, as signoff passes it."""
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name} is not set, so the corner's supply is unknown")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"SIGNOFF_{name} = {value!r} is not a number") from None


def differential(table, path):
    return column(table, "v(outp,outn)", path)


def tz(folder):
    for setting in ("high", "low"):
        table, path = load(folder, f"tz_{setting}.dat")
        value = transimpedance_db(column(table, "frequency", path), differential(table, path))
        report(f"tz_{setting}_db", value)


def bw(folder):
    for coarse, fine in SETTINGS:
        table, path = load(folder, f"bw_c{coarse}_f{fine}.dat")
        value = bandwidth_hz(column(table, "frequency", path), differential(table, path))
        report("bw_khz", value / 1e3)


def peak(folder):
    for photodiode in ("1p", "20p"):
        for coarse, fine in SETTINGS:
            table, path = load(folder, f"peak_c{coarse}_f{fine}_{photodiode}.dat")
            report(f"peak_{photodiode}_db", peak_db(column(table, "frequency", path), differential(table, path)))


def code_grid(folder, name, read):
    """One value for each coarse setting and each of 16 codes, read from name.format(coarse, code)."""
    rows = []
    for coarse in range(4):
        row = []
        for code in range(16):
            table, path = load(folder, name.format(coarse, code))
            row.append(read(table, path))
        rows.append(row)
    return rows


def write_grid(folder, name, label, rows, what):
    """Keep a coarse-by-code table beside the run for the notes."""
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("coarse," + ",".join(f"{label}{code}" for code in range(16)) + "\n")
        for coarse, row in enumerate(rows):
            handle.write(f"{coarse}," + ",".join(f"{value:.2f}" for value in row) + "\n")
    print(f"{what} written to {path}", file=sys.stderr)


def gain_table(folder):
    rows = code_grid(folder, "gain_c{}_f{}.dat",
                     lambda table, path: transimpedance_db(column(table, "frequency", path), differential(table, path)))
    span, fine_step, coarse_step = gain_table_steps(rows)
    write_grid(folder, "gain_table.csv", "fine", rows, "gain table")

    report("coarse_span_db", span)
    report("fine_step_min_db", fine_step)
    report("coarse_step_min_db", coarse_step)


def noise(folder):
    table, path = load(folder, "noise.dat")
    freq = column(table, "frequency", path)
    density = column(table, "inoise_spectrum", path)
    report("irn_1k_pa", value_at(freq, density, 1e3) * 1e12)
    report("irn_20k_pa", value_at(freq, density, 20e3) * 1e12)
    rms = integrated_noise(freq, density, 10, 20e3)
    report("dr_db", 20 * math.log10(THD_INPUT_RMS / rms))

    table, path = load(folder, "noise_20p.dat")
    density = column(table, "inoise_spectrum", path)
    report("irn_20k_20p_pa", value_at(column(table, "frequency", path), density, 20e3) * 1e12)


def thd(folder):
    table, path = load(folder, "thd.dat")
    value = harmonic_distortion_dbc(column(table, "time", path), differential(table, path), 1e3)
    report("thd_dbc", value)


def loop_margin(folder, loop, tag, forward, driver, probe):
    voltage, voltage_path = load(folder, f"stab_{loop}_{tag}_v.dat")
    current, current_path = load(folder, f"stab_{loop}_{tag}_i.dat")
    freq = column(voltage, "frequency", voltage_path)
    if len(freq) != len(column(current, "frequency", current_path)):
        raise MeasureError(f"{voltage_path} and {current_path} have different sweeps")
    gain = loop_gain(column(voltage, forward, voltage_path), column(voltage, driver, voltage_path),
                     column(current, probe, current_path))
    return phase_margin_deg(freq, gain)


def tia_margin(folder, loop, tag):
    """Margin of the TIA loop, broken at iin, from the runs named loop and tag."""
    return loop_margin(folder, loop, tag, "v(iin)", "v(fb)", "i(vprobe_tia)")


def stab(folder):
    for coarse, fine in SETTINGS:
        tag = f"c{coarse}_f{fine}"
        report("pm_tia_deg", tia_margin(folder, "tia", tag))
    for coarse, fine in SETTINGS:
        tag = f"c{coarse}_f{fine}"
        report("pm_tia_20p_deg", tia_margin(folder, "tia20p", tag))
    for coarse, fine in SETTINGS:
        tag = f"c{coarse}_f{fine}"
        report("pm_amp_deg", loop_margin(folder, "drv", tag, "v(drv_in)", "v(drv_fb)", "i(vprobe_drv)"))
        report("pm_amp_deg", loop_margin(folder, "servo", tag, "v(servo_in)", "v(servo_fb)", "i(vprobe_servo)"))
        report("pm_amp_deg", loop_margin(folder, "trip", tag, "v(trip_in)", "v(trip_fb)", "i(vprobe_trip)"))
        report("pm_amp_deg", loop_margin(folder, "reg", tag, "v(reg_in)", "v(reg_fb)", "i(vprobe_reg)"))
        report("pm_amp_deg", loop_margin(folder, "opp", tag, "v(outp_i)", "v(outp_a)", "i(vprobe_p)"))
        report("pm_amp_deg", loop_margin(folder, "opn", tag, "v(outn_i)", "v(outn_a)", "i(vprobe_n)"))


def stab_codes(folder):
    """TIA margin with 20 pF at iin at the fine codes that the stab bench leaves out."""
    for coarse in range(4):
        for fine in range(1, 15):
            tag = f"c{coarse}_f{fine}"
            report("pm_tia_20p_deg", tia_margin(folder, "tia20p", tag))


def cm(folder):
    for coarse in range(4):
        table, path = load(folder, f"cm_c{coarse}.dat")
        common = (column(table, "v(outp)", path)[0] + column(table, "v(outn)", path)[0]) / 2
        report("cm_err_mv", abs(common - VCM) * 1e3)


def run_coarse(name):
    """Coarse setting of a bench whose row runs each coarse setting apart, as signoff passes it."""
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name} is not set, so the coarse setting of the run is unknown")
    try:
        setting = float(value)
    except ValueError:
        setting = None
    if setting not in (0, 1, 2, 3):
        raise MeasureError(f"SIGNOFF_{name} = {value!r} is not a coarse setting from 0 to 3")
    return int(setting)


def psrr(folder):
    """Rejection of 1 V of avdd ripple at 1 kHz, dark and at the top of the linear range."""
    run_coarse("PSRR_COARSE")
    for fine in FINE_CODES:
        tag = f"f{fine}"
        level_table, level_path = load(folder, f"psrr_{tag}_level.dat")
        level = differential(level_table, level_path)[0]
        if level < LIT_LEVEL_MIN:
            raise MeasureError(f"{level_path}: the lit output is {level * 1e3:.1f} mV, "
                               f"under {LIT_LEVEL_MIN * 1e3:.0f} mV, so the light did not reach the top of the range")
        for case in ("dark", "lit"):
            table, path = load(folder, f"psrr_{tag}_{case}.dat")
            frequency = column(table, "frequency", path)
            if len(frequency) != 1 or abs(frequency[0] - 1e3) > 1e-6:
                raise MeasureError(f"{path}: expected one point at 1 kHz")
            report("psrr_db", supply_rejection_db(differential(table, path)))


def trim(folder):
    offsets = []
    for code in range(16):
        table, path = load(folder, f"trim_{code}.dat")
        offsets.append(column(table, "v(outp,outn)", path)[0] * 1e3)
    report("offset_raw_mv", abs(offsets[8]))
    report("offset_trim_mv", min(abs(offset) for offset in offsets))


def dcoc_range(folder):
    rows = code_grid(folder, "dcoc_c{}_{}.dat", lambda table, path: column(table, "v(outp,outn)", path)[0] * 1e3)
    write_grid(folder, "dcoc_range.csv", "code", rows, "DCOC outputs in mV")

    for row in rows:
        step, reach = dcoc_step_and_reach(row)
        report("dcoc_step_mv", step)
        report("dcoc_reach_mv", reach)


def wake_figures(table, path, threshold):
    time = column(table, "time", path)
    release = crossing_time(time, column(table, "v(pd_n)", path), threshold, rising=True)
    ready = crossing_time(time, column(table, "v(ready)", path), threshold, rising=True, after=release)
    return time, release, ready


def chip(folder):
    table, path = load(folder, "chip.dat")
    threshold = supply("DVDD") / 2
    time, release, ready = wake_figures(table, path, threshold)
    report("wake_us", (ready - release) * 1e6)

    output = differential(table, path)
    at_ready = float(np.interp(ready, time, output))
    final = window_mean(time, output, 90e-6, 99e-6)
    report("settle_pct", abs(at_ready - final) / abs(final) * 100)

    after = window_mean(time, output, 120e-6, 130e-6)
    report("tz_db", 20 * math.log10(abs(final - after) / 50e-9))


def chip_low(folder):
    table, path = load(folder, "chip_low.dat")
    threshold = supply("DVDD") / 2
    time, release, ready = wake_figures(table, path, threshold)
    if ready > 75e-6:
        raise MeasureError(f"ready rose at {ready * 1e6:.1f} us, after the window before the step")
    output = differential(table, path)
    before = window_mean(time, output, 75e-6, 79.9e-6)
    after = window_mean(time, output, 95e-6, 100e-6)
    report("tz_db", 20 * math.log10(abs(after - before) / 5e-6))


# A window may move by 1 nA, 2% of the lowest power-down limit and far above the few pA of
# simulator noise on these currents, so that a current near zero cannot fail on noise.
STANDBY_FLOOR = 1e-9


def standby_current(time, table, path, start, stop):
    """avdd current plus whatever vcm supplies, over a window of power-down that has settled."""
    analog = -settled_mean(time, column(table, "i(vavdd)", path), start, stop, STANDBY_FLOOR)
    reference = abs(settled_mean(time, column(table, "i(vvcm)", path), start, stop, STANDBY_FLOOR))
    return analog + reference


def pd(folder):
    table, path = load(folder, "pd.dat")
    time = column(table, "time", path)
    logic = -settled_mean(time, column(table, "i(vdvdd)", path), 20e-6, 30e-6, STANDBY_FLOOR)
    analog = standby_current(time, table, path, 20e-6, 30e-6)
    report("ipd_na", analog * 1e9)
    report("iseq_pd_na", logic * 1e9)
    report("istandby_na", (analog + logic) * 1e9)


def pd_stopped(folder):
    table, path = load(folder, "pd.dat")
    time = column(table, "time", path)
    threshold = supply("DVDD") / 2
    enabled = np.interp(12.5e-6, time, column(table, "v(xchip.en_sdc)", path))
    if enabled < threshold:
        raise MeasureError(f"en_sdc was {enabled:.2f} V before pd_n fell, so the blocks were never on")
    report("ipd_na", standby_current(time, table, path, 40e-6, 45e-6) * 1e9)


def power(folder):
    table, path = load(folder, "power.dat")
    time = column(table, "time", path)
    threshold = supply("DVDD") / 2
    ready = crossing_time(time, column(table, "v(ready)", path), threshold, rising=True)
    if ready > 85e-6:
        raise MeasureError(f"ready rose at {ready * 1e6:.1f} us, after the first power window")
    vdd = supply("VDD")
    dvdd = supply("DVDD")
    for start in (85e-6, 95e-6, 105e-6, 115e-6):
        window = (start, start + 5e-6)
        analog = -window_mean(time, column(table, "i(vavdd)", path), *window) * vdd
        logic = -window_mean(time, column(table, "i(vdvdd)", path), *window) * dvdd
        reference = -window_mean(time, column(table, "i(vvcm)", path), *window) * VCM
        report("power_mw", (analog + logic + max(reference, 0)) * 1e3)


BENCHES = {"tz": tz, "bw": bw, "gain_table": gain_table, "noise": noise, "thd": thd, "stab": stab,
           "stab_codes": stab_codes, "peak": peak, "cm": cm, "psrr": psrr, "trim": trim, "dcoc_range": dcoc_range, "chip": chip, "chip_low": chip_low,
           "pd": pd, "pd_stopped": pd_stopped, "power": power}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
