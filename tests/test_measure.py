"""Tests of the bench measurements"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))

import measure  # noqa: E402
import post  # noqa: E402


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_complex(path, freq, vectors):
    names = ["frequency"]
    columns = [freq]
    for name, values in vectors.items():
        names += [name, name]
        columns += [np.real(values), np.imag(values)]
    write_table(path, names, columns)


# Tables

def test_table_pairs_complex_columns(tmp_path):
    path = tmp_path / "ac.dat"
    freq = np.array([1e3, 1e4])
    write_complex(path, freq, {"v(a)": np.array([1 + 2j, 3 - 4j]), "i(v1)": np.array([5j, -6])})
    table = measure.read_table(str(path))
    assert table["v(a)"][1] == 3 - 4j
    assert table["i(v1)"][0] == 5j
    assert list(table["frequency"]) == [1e3, 1e4]


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_table(str(tmp_path / "absent.dat"))


def test_table_garbled_line_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(a)\n0 1\n1e-6 nan?\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.read_table(str(path))


def test_table_short_line_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(a)\n0 1\n1e-6\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_table(str(path))


def test_table_header_only_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("time v(a)\n")
    with pytest.raises(measure.MeasureError, match="no data"):
        measure.read_table(str(path))


# Frequency response

def single_pole(freq, dc, pole):
    return dc / (1 + 1j * freq / pole)


def test_transimpedance_of_one_megohm():
    freq = np.logspace(2, 4, 41)
    assert measure.transimpedance_db(freq, single_pole(freq, 1e6, 1e6)) == pytest.approx(120, abs=0.01)
    assert measure.transimpedance_db(freq, single_pole(freq, 2e6, 1e6)) == pytest.approx(126.02, abs=0.01)


def test_bandwidth_of_a_single_pole():
    freq = np.logspace(2, 7, 101)
    assert measure.bandwidth_hz(freq, single_pole(freq, 1e6, 50e3)) == pytest.approx(50e3, rel=0.01)
    assert measure.bandwidth_hz(freq, single_pole(freq, 1e6, 100e3)) == pytest.approx(100e3, rel=0.01)


def test_bandwidth_needs_a_roll_off():
    freq = np.logspace(2, 4, 41)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.bandwidth_hz(freq, single_pole(freq, 1e6, 1e6))


def second_order(freq, dc, natural, damping):
    s = 1j * freq / natural
    return dc / (1 + 2 * damping * s + s * s)


def test_peak_of_a_second_order_response():
    # the resonant peak is 1 / (2 zeta sqrt(1 - zeta^2))
    freq = np.logspace(2, 8, 1201)
    for damping in (0.3, 0.5):
        expected = -20 * math.log10(2 * damping * math.sqrt(1 - damping ** 2))
        response = second_order(freq, 1e4, 300e3, damping)
        assert measure.peak_db(freq, response) == pytest.approx(expected, abs=0.02)
    assert measure.peak_db(freq, second_order(freq, 1e4, 300e3, 0.3)) > measure.peak_db(freq, second_order(freq, 1e4, 300e3, 0.5))


def test_peak_of_a_flat_or_falling_response_is_zero():
    freq = np.logspace(2, 8, 121)
    assert measure.peak_db(freq, single_pole(freq, 1e4, 30e3)) == pytest.approx(0, abs=0.01)
    assert measure.peak_db(freq, -single_pole(freq, 1e4, 30e3)) == pytest.approx(0, abs=0.01)


def test_peak_reads_a_rise_against_the_reference():
    # a zero at 100 kHz and a pole at 200 kHz lift the gain by 6.02 dB
    freq = np.logspace(2, 8, 601)
    response = 1e3 * (1 + 1j * freq / 100e3) / (1 + 1j * freq / 200e3)
    assert measure.peak_db(freq, response) == pytest.approx(6.02, abs=0.05)


def test_peak_needs_a_sweep_over_the_reference():
    freq = np.logspace(4, 8, 41)
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.peak_db(freq, single_pole(freq, 1e4, 30e3))
    with pytest.raises(measure.MeasureError, match="do not rise"):
        measure.peak_db(freq[::-1], single_pole(freq, 1e4, 30e3))
    with pytest.raises(measure.MeasureError, match="zero gain"):
        measure.peak_db(np.logspace(2, 8, 61), np.zeros(61))


def test_loop_gain_matches_a_driven_load():
    # VCVS -A v_b behind Zs drives ZL; the loop gain is A ZL / (Zs + ZL)
    freq = np.logspace(0, 6, 61)
    gain = 1000 / (1 + 1j * freq / 100)
    source = 1e3 + 0j * freq
    load = 1 / (1 / 10e3 + 2j * math.pi * freq * 1e-9)
    forward = 1 / (1 + gain + source / load)
    driver = forward - 1
    node = 1 / ((gain + 1) / source + 1 / load)
    probe = -(-(gain + 1) * node / source)
    expected = gain * load / (source + load)
    measured = measure.loop_gain(forward, driver, probe)
    assert np.max(np.abs(measured / expected - 1)) < 1e-9
    swapped = measure.loop_gain(driver, forward, probe)
    assert np.max(np.abs(swapped / expected - 1)) > 0.1


def two_pole_margin(dc, first, second):
    freq = np.logspace(0, 9, 2001)
    gain = dc / ((1 + 1j * freq / first) * (1 + 1j * freq / second))
    crossing = freq[np.argmin(np.abs(np.abs(gain) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    return freq, gain, expected


def test_phase_margin_of_two_poles():
    freq, gain, expected = two_pole_margin(1e4, 100, 1e6)
    assert measure.phase_margin_deg(freq, gain) == pytest.approx(expected, abs=0.5)
    assert 50 < expected < 55
    freq, gain, expected = two_pole_margin(1e4, 100, 3e5)
    assert measure.phase_margin_deg(freq, gain) == pytest.approx(expected, abs=0.5)
    assert expected < 40


def test_phase_margin_refuses_positive_feedback():
    freq, gain, _ = two_pole_margin(1e4, 100, 1e6)
    with pytest.raises(measure.MeasureError, match="negative-feedback"):
        measure.phase_margin_deg(freq, -gain)


def test_phase_margin_needs_a_crossing():
    freq, gain, _ = two_pole_margin(0.5, 100, 1e6)
    with pytest.raises(measure.MeasureError, match="not above 1"):
        measure.phase_margin_deg(freq, gain)


# Time domain

def test_distortion_of_known_harmonics():
    time = np.linspace(0, 3e-3, 30001)
    angle = 2 * math.pi * 1e3 * time
    signal = 0.01 + np.sin(angle) + 0.01 * np.sin(2 * angle + 0.3) + 0.005 * np.cos(3 * angle)
    expected = 20 * math.log10(math.hypot(0.01, 0.005))
    assert measure.harmonic_distortion_dbc(time, signal, 1e3) == pytest.approx(expected, abs=0.05)


def test_distortion_needs_whole_periods():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(measure.MeasureError, match="shorter"):
        measure.harmonic_distortion_dbc(time, np.sin(2 * math.pi * 1e3 * time), 1e3)


def test_crossing_direction():
    time = np.linspace(0, 4, 401)
    triangle = np.interp(time, [0, 1, 2, 3, 4], [0, 1, 0, 1, 0])
    assert measure.crossing_time(time, triangle, 0.5, rising=True) == pytest.approx(0.5)
    assert measure.crossing_time(time, triangle, 0.5, rising=False) == pytest.approx(1.5)
    assert measure.crossing_time(time, triangle, 0.5, rising=True, after=1) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError, match="no rise"):
        measure.crossing_time(time, triangle, 2, rising=True)


# Noise

def test_white_noise_integral():
    freq = np.logspace(1, 5, 81)
    density = np.full_like(freq, 1e-12)
    expected = 1e-12 * math.sqrt(20e3 - 10)
    assert measure.integrated_noise(freq, density, 10, 20e3) == pytest.approx(expected, rel=1e-3)
    assert measure.integrated_noise(freq, 2 * density, 10, 20e3) == pytest.approx(2 * expected, rel=1e-3)


# Bench figures

def run_post(monkeypatch, capsys, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    status = post.main(["post.py", bench])
    out = capsys.readouterr()
    figures = {}
    for line in out.out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return status, figures, out.err


@pytest.mark.parametrize("order", [1, -1])
def test_trim_takes_the_smallest_offset_in_either_order(tmp_path, monkeypatch, capsys, order):
    offsets = [(code - 8.3) * 2e-3 * order for code in range(16)]
    for code, offset in enumerate(offsets):
        write_table(tmp_path / f"trim_{code}.dat", ["a", "v(outp,outn)"], [[1.0], [offset]])
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "trim")
    assert status == 0
    assert figures["offset_raw_mv"] == [pytest.approx(0.6)]
    assert figures["offset_trim_mv"] == [pytest.approx(0.6)]


def test_trim_missing_code_fails(tmp_path, monkeypatch, capsys):
    for code in range(15):
        write_table(tmp_path / f"trim_{code}.dat", ["a", "v(outp,outn)"], [[1.0], [1e-3]])
    status, _, err = run_post(monkeypatch, capsys, tmp_path, "trim")
    assert status == 1
    assert "trim_15.dat" in err


def chip_record(wake, before, after):
    time = np.linspace(0, 130e-6, 13001)
    pd_n = np.where(time > 5e-6, 1.8, 0.0)
    ready = np.where(time > 5e-6 + wake, 1.8, 0.0)
    # the clamp lets go two clocks before ready
    settle = np.where(time > 3e-6 + wake, before, 0.0)
    output = np.where(time < 100e-6, settle, after)
    return time, pd_n, ready, output


def test_chip_figures(tmp_path, monkeypatch, capsys):
    time, pd_n, ready, output = chip_record(62e-6, 0.24, 0.12)
    output = np.where((time > 3e-6 + 62e-6) & (time < 5e-6 + 63e-6), 0.2424, output)
    write_table(tmp_path / "chip.dat", ["time", "v(pd_n)", "v(ready)", "v(outp,outn)"],
                [time, pd_n, ready, output])
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "chip")
    assert status == 0
    assert figures["wake_us"] == [pytest.approx(62, abs=0.02)]
    assert figures["settle_pct"] == [pytest.approx(1.0, abs=0.05)]
    assert figures["tz_db"] == [pytest.approx(20 * math.log10(0.12 / 50e-9), abs=0.01)]


def test_chip_without_ready_fails(tmp_path, monkeypatch, capsys):
    time, pd_n, _, output = chip_record(62e-6, 0.24, 0.12)
    write_table(tmp_path / "chip.dat", ["time", "v(pd_n)", "v(ready)", "v(outp,outn)"],
                [time, pd_n, np.zeros_like(time), output])
    status, _, err = run_post(monkeypatch, capsys, tmp_path, "chip")
    assert status == 1
    assert "no rise" in err


def test_unknown_bench_fails(monkeypatch, capsys):
    assert post.main(["post.py", "nokit"]) == 2


def test_window_mean_counts_short_spikes():
    # a 1 ns, 1 mA spike every 1 us averages to 1 uA over whole periods
    time = [0.0]
    values = [0.0]
    for period in range(10):
        edge = period * 1e-6 + 0.5e-6
        time += [edge, edge + 0.1e-9, edge + 1.0e-9, edge + 1.1e-9]
        values += [0.0, 1e-3, 1e-3, 0.0]
    time.append(10e-6)
    values.append(0.0)
    mean = measure.window_mean(np.array(time), np.array(values), 0, 10e-6)
    assert mean == pytest.approx(1e-6, rel=0.02)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.window_mean(np.array(time), np.array(values), 0, 11e-6)


def decay(time, level, step, start, tau):
    """level, plus step falling with tau from start on."""
    return level + np.where(time > start, step * np.exp(-(time - start) / tau), step)


def decay_mean(level, step, start, tau, low, high):
    return level + step * tau / (high - low) * (np.exp(-(low - start) / tau) - np.exp(-(high - start) / tau))


def test_settled_mean_of_a_settled_decay():
    print("settled mean: a 3 us decay of 50 nA onto 2 nA, read 27 us later")
    time = np.linspace(0, 45e-6, 4501)
    values = decay(time, 2e-9, 50e-9, 13e-6, 3e-6)
    mean = measure.settled_mean(time, values, 40e-6, 45e-6, 1e-9)
    assert mean == pytest.approx(decay_mean(2e-9, 50e-9, 13e-6, 3e-6, 40e-6, 45e-6), rel=1e-4)
    assert mean == pytest.approx(2e-9, rel=0.01)
    assert measure.settled_mean(time, -values, 40e-6, 45e-6, 1e-9) == pytest.approx(-mean)


def test_settled_mean_fails_on_a_decay_still_under_way():
    print("settled mean: a 10 us decay of 100 nA is still moving at 45 us")
    time = np.linspace(0, 45e-6, 4501)
    values = decay(time, 2e-9, 100e-9, 13e-6, 10e-6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settled_mean(time, values, 40e-6, 45e-6, 1e-9)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settled_mean(time, -values, 40e-6, 45e-6, 1e-9)


def test_settled_mean_holds_ten_percent_of_the_larger_mean():
    print("settled mean: windows 9% and 11% apart around 100 nA")
    time = np.linspace(0, 10e-6, 1001)
    for change, settles in ((0.09, True), (0.11, False)):
        values = np.where(time < 5e-6, 100e-9, 100e-9 * (1 - change))
        if settles:
            assert measure.settled_mean(time, values, 5e-6, 10e-6, 1e-9) == pytest.approx(100e-9 * (1 - change), rel=1e-3)
        else:
            with pytest.raises(measure.MeasureError, match="not settled"):
                measure.settled_mean(time, values, 5e-6, 10e-6, 1e-9)


def test_settled_mean_floor_passes_a_current_near_zero():
    print("settled mean: 0.6 nA then 0.3 nA passes a 1 nA floor and fails a 0.1 nA floor")
    time = np.linspace(0, 10e-6, 1001)
    values = np.where(time < 5e-6, 0.6e-9, 0.3e-9)
    assert measure.settled_mean(time, values, 5e-6, 10e-6, 1e-9) == pytest.approx(0.3e-9, rel=1e-3)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settled_mean(time, values, 5e-6, 10e-6, 0.1e-9)


def test_settled_mean_needs_two_windows_with_points():
    print("settled mean: empty, unsampled and out-of-record windows")
    time = np.array([0, 10e-6, 20e-6, 50e-6])
    values = np.full(4, 1e-9)
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.settled_mean(time, values, 45e-6, 45e-6, 1e-9)
    with pytest.raises(measure.MeasureError, match="no simulated point"):
        measure.settled_mean(time, values, 40e-6, 45e-6, 1e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.settled_mean(np.linspace(0, 45e-6, 46), np.zeros(46), 42e-6, 47e-6, 1e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.settled_mean(np.linspace(0, 45e-6, 46), np.zeros(46), 2e-6, 5e-6, 1e-9)


def test_chip_without_supply_fails(tmp_path, monkeypatch, capsys):
    time, pd_n, ready, output = chip_record(62e-6, 0.24, 0.12)
    write_table(tmp_path / "chip.dat", ["time", "v(pd_n)", "v(ready)", "v(outp,outn)"],
                [time, pd_n, ready, output])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DVDD", raising=False)
    assert post.main(["post.py", "chip"]) == 1
    assert "SIGNOFF_DVDD is not set" in capsys.readouterr().err


def power_down_record(path, avdd, vcm, dvdd):
    time = np.linspace(0, 30e-6, 3001)
    write_table(path, ["time", "i(vavdd)", "i(vdvdd)", "i(vvcm)"],
                [time, np.full_like(time, -avdd), np.full_like(time, -dvdd), np.full_like(time, vcm)])


def test_power_down_counts_the_vcm_current(tmp_path, monkeypatch, capsys):
    power_down_record(tmp_path / "pd.dat", 4e-9, -1e-9, 500e-9)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "pd")
    assert status == 0
    assert figures["ipd_na"] == [pytest.approx(5.0)]
    assert figures["iseq_pd_na"] == [pytest.approx(500.0)]
    assert figures["istandby_na"] == [pytest.approx(505.0)]


def stopped_record(path, vcm_tau, names=("time", "i(vavdd)", "i(vdvdd)", "i(vvcm)", "v(xchip.en_sdc)")):
    time = np.linspace(0, 45e-6, 4501)
    columns = {"time": time,
               "i(vavdd)": -decay(time, 0.5e-9, 1e-6, 13e-6, 1e-6),
               "i(vdvdd)": np.full_like(time, -0.7e-9),
               "i(vvcm)": -decay(time, 2e-9, 80e-9, 13e-6, vcm_tau),
               "v(xchip.en_sdc)": np.where(time < 13e-6, 1.8, 0.0)}
    write_table(path, list(names), [columns[name] for name in names])


def test_power_down_with_the_clock_stopped_reads_the_standing_current(tmp_path, monkeypatch, capsys):
    stopped_record(tmp_path / "pd.dat", 2e-6)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "pd_stopped")
    assert status == 0
    assert figures["ipd_na"] == [pytest.approx(2.5, rel=1e-3)]


def test_power_down_with_the_clock_stopped_fails_before_the_tail_settles(tmp_path, monkeypatch, capsys):
    stopped_record(tmp_path / "pd.dat", 8e-6)
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "pd_stopped")
    assert status == 1
    assert figures == {}
    assert "not settled" in err


def test_power_down_with_the_clock_stopped_needs_the_vcm_column(tmp_path, monkeypatch, capsys):
    stopped_record(tmp_path / "pd.dat", 2e-6, names=("time", "i(vavdd)", "i(vdvdd)", "v(xchip.en_sdc)"))
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "pd_stopped")
    assert status == 1
    assert figures == {}
    assert "no column i(vvcm)" in err


def test_power_down_fails_on_a_supply_that_still_moves(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 30e-6, 3001)
    write_table(tmp_path / "pd.dat", ["time", "i(vavdd)", "i(vdvdd)", "i(vvcm)"],
                [time, np.full_like(time, -4e-9), np.where(time < 20e-6, -5e-9, -10e-9), np.full_like(time, -1e-9)])
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "pd")
    assert status == 1
    assert figures == {}
    assert "not settled" in err


# Gain table

def linear_table(fine_step, coarse_step):
    return [[70 + fine_step * fine + coarse_step * coarse * fine / 15 for fine in range(16)]
            for coarse in range(4)]


def test_gain_table_span_and_step():
    span, step, coarse_step = measure.gain_table_steps(linear_table(3.0, 5.0))
    assert span == pytest.approx(15.0)
    assert step == pytest.approx(3.0)
    assert coarse_step == pytest.approx(5.0)


@pytest.mark.parametrize("coarse", [0, 1, 2])
def test_gain_table_finds_the_smallest_coarse_step(coarse):
    table = linear_table(3.0, 5.0)
    for later in range(coarse + 1, 4):
        table[later][15] -= 4.0
    span, _, coarse_step = measure.gain_table_steps(table)
    assert coarse_step == pytest.approx(1.0)
    assert span == pytest.approx(11.0)


def test_gain_table_coarse_step_that_falls_is_negative():
    table = linear_table(3.0, 5.0)
    table[2][15], table[3][15] = table[3][15], table[2][15]
    _, _, coarse_step = measure.gain_table_steps(table)
    assert coarse_step == pytest.approx(-5.0)


@pytest.mark.parametrize("coarse, fine", [(0, 0), (3, 14), (1, 7)])
def test_gain_table_finds_the_smallest_step_anywhere(coarse, fine):
    table = linear_table(3.0, 5.0)
    for later in range(fine + 1, 16):
        table[coarse][later] -= 2.0
    span, step, _ = measure.gain_table_steps(table)
    assert step == pytest.approx(1.0 + 5.0 * coarse / 15, abs=1e-9)
    expected_span = 15.0 + (2.0 if coarse == 0 else 0.0) - (2.0 if coarse == 3 else 0.0)
    assert span == pytest.approx(expected_span)


def test_gain_table_step_that_falls_is_negative():
    table = linear_table(3.0, 0.0)
    table[2][9] = table[2][8] - 0.5
    _, step, _ = measure.gain_table_steps(table)
    assert step == pytest.approx(-0.5)


def test_gain_table_span_sign_follows_the_coarse_order():
    table = linear_table(3.0, -6.0)
    span, _, coarse_step = measure.gain_table_steps(table)
    assert span == pytest.approx(-18.0)
    assert coarse_step == pytest.approx(-6.0)


def test_gain_table_refuses_a_gap():
    table = linear_table(3.0, 5.0)
    table[1][4] = float("nan")
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.gain_table_steps(table)
    with pytest.raises(measure.MeasureError, match="shape"):
        measure.gain_table_steps([[70.0] * 16])


def write_gain_tables(folder, table):
    freq = np.logspace(math.log10(500), math.log10(2e3), 13)
    for coarse, row in enumerate(table):
        for fine, value in enumerate(row):
            response = single_pole(freq, 10 ** (value / 20), 1e6)
            write_complex(folder / f"gain_c{coarse}_f{fine}.dat", freq, {"v(outp,outn)": response})


def test_gain_table_bench(tmp_path, monkeypatch, capsys):
    table = linear_table(2.5, 4.0)
    write_gain_tables(tmp_path, table)
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "gain_table")
    assert status == 0
    assert figures == {"coarse_span_db": [pytest.approx(12.0, abs=0.01)],
                       "fine_step_min_db": [pytest.approx(2.5, abs=0.01)],
                       "coarse_step_min_db": [pytest.approx(4.0, abs=0.01)]}
    assert "gain_table.csv" in err
    lines = (tmp_path / "gain_table.csv").read_text().splitlines()
    assert len(lines) == 5
    assert lines[4].split(",")[16] == f"{table[3][15]:.2f}"


def test_gain_table_bench_missing_code_fails(tmp_path, monkeypatch, capsys):
    write_gain_tables(tmp_path, linear_table(2.5, 4.0))
    (tmp_path / "gain_c2_f9.dat").unlink()
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "gain_table")
    assert status == 1
    assert figures == {}
    assert "gain_c2_f9.dat" in err


def test_gain_table_bench_garbled_code_fails(tmp_path, monkeypatch, capsys):
    write_gain_tables(tmp_path, linear_table(2.5, 4.0))
    (tmp_path / "gain_c0_f15.dat").write_text("frequency v(outp,outn) v(outp,outn)\n1e3 oops 0\n")
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "gain_table")
    assert status == 1
    assert figures == {}
    assert "unparsed" in err


# Supply rejection

def write_psrr(folder, dark, lit, level=0.4, fines=post.FINE_CODES):
    for fine in fines:
        tag = f"f{fine}"
        write_table(folder / f"psrr_{tag}_level.dat", ["a", "v(outp,outn)"], [[1.8], [level]])
        write_complex(folder / f"psrr_{tag}_dark.dat", np.array([1e3]), {"v(outp,outn)": np.array([dark])})
        write_complex(folder / f"psrr_{tag}_lit.dat", np.array([1e3]), {"v(outp,outn)": np.array([lit])})


def run_psrr(monkeypatch, capsys, folder, coarse="2"):
    if coarse is None:
        monkeypatch.delenv("SIGNOFF_PSRR_COARSE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_PSRR_COARSE", coarse)
    return run_post(monkeypatch, capsys, folder, "psrr")


def test_supply_rejection_known_answer():
    assert measure.supply_rejection_db(np.array([0.01j])) == pytest.approx(40.0)
    assert measure.supply_rejection_db(np.array([-0.02])) == pytest.approx(33.98, abs=0.01)
    assert measure.supply_rejection_db(np.array([0.01]), ripple=0.5) == pytest.approx(33.98, abs=0.01)


def test_supply_rejection_needs_one_nonzero_point():
    with pytest.raises(measure.MeasureError):
        measure.supply_rejection_db(np.array([0.01, 0.02]))
    with pytest.raises(measure.MeasureError):
        measure.supply_rejection_db(np.array([0.0]))


def test_psrr_reports_dark_then_lit_for_both_fine_codes(tmp_path, monkeypatch, capsys):
    write_psrr(tmp_path, dark=0.01 - 0.005j, lit=-0.1)
    status, figures, _ = run_psrr(monkeypatch, capsys, tmp_path)
    assert status == 0
    dark = 20 * math.log10(1 / abs(0.01 - 0.005j))
    assert figures["psrr_db"] == [pytest.approx(dark, abs=0.01), pytest.approx(20.0)] * len(post.FINE_CODES)


def test_psrr_refuses_a_lit_run_that_stayed_dark(tmp_path, monkeypatch, capsys):
    write_psrr(tmp_path, dark=0.01, lit=0.01, level=0.02)
    status, _, err = run_psrr(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "lit output" in err


def test_psrr_missing_setting_fails(tmp_path, monkeypatch, capsys):
    write_psrr(tmp_path, dark=0.01, lit=0.01, fines=post.FINE_CODES[:-1])
    status, _, err = run_psrr(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "no such file" in err


def test_psrr_garbled_table_fails(tmp_path, monkeypatch, capsys):
    write_psrr(tmp_path, dark=0.01, lit=0.01)
    (tmp_path / "psrr_f15_lit.dat").write_text("frequency v(outp,outn) v(outp,outn)\n1e3 0.01 nan?\n")
    status, figures, err = run_psrr(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "unparsed" in err


def test_psrr_needs_the_coarse_setting_of_the_run(tmp_path, monkeypatch, capsys):
    write_psrr(tmp_path, dark=0.01, lit=0.01)
    status, _, err = run_psrr(monkeypatch, capsys, tmp_path, coarse=None)
    assert status == 1
    assert "SIGNOFF_PSRR_COARSE is not set" in err
    for wrong in ("4", "1.5", "two"):
        status, _, err = run_psrr(monkeypatch, capsys, tmp_path, coarse=wrong)
        assert status == 1
        assert "not a coarse setting" in err
    status, _, _ = run_psrr(monkeypatch, capsys, tmp_path, coarse="1.0")
    assert status == 0


# Loop margins and noise with the large photodiode

STAB_LOOPS = {"tia": ("v(iin)", "v(fb)", "i(vprobe_tia)"), "tia20p": ("v(iin)", "v(fb)", "i(vprobe_tia)"),
              "drv": ("v(drv_in)", "v(drv_fb)", "i(vprobe_drv)"),
              "servo": ("v(servo_in)", "v(servo_fb)", "i(vprobe_servo)"),
              "trip": ("v(trip_in)", "v(trip_fb)", "i(vprobe_trip)"),
              "reg": ("v(reg_in)", "v(reg_fb)", "i(vprobe_reg)"),
              "opp": ("v(outp_i)", "v(outp_a)", "i(vprobe_p)"), "opn": ("v(outn_i)", "v(outn_a)", "i(vprobe_n)")}


def write_loop(folder, loop, tag, second_pole):
    # a VCVS -A v_b behind 1 ohm into 1 Gohm, so the loop gain is A within 1e-9
    freq = np.logspace(0, 9, 2001)
    gain = 1e4 / ((1 + 1j * freq / 100) * (1 + 1j * freq / second_pole))
    forward = 1 / (1 + gain + 1e-9)
    node = 1 / (gain + 1 + 1e-9)
    forward_name, driver_name, probe_name = STAB_LOOPS[loop]
    write_complex(folder / f"stab_{loop}_{tag}_v.dat", freq, {forward_name: forward, driver_name: forward - 1})
    write_complex(folder / f"stab_{loop}_{tag}_i.dat", freq, {probe_name: (gain + 1) * node})
    crossing = freq[np.argmin(np.abs(np.abs(gain) - 1))]
    return 180 - math.degrees(math.atan(crossing / 100) + math.atan(crossing / second_pole))


def write_stab(folder, tia_poles, large_poles):
    expected = {"tia": [], "tia20p": []}
    for index, (coarse, fine) in enumerate(post.SETTINGS):
        tag = f"c{coarse}_f{fine}"
        expected["tia"].append(write_loop(folder, "tia", tag, tia_poles[index]))
        expected["tia20p"].append(write_loop(folder, "tia20p", tag, large_poles[index]))
        for loop in ("drv", "servo", "trip", "reg", "opp", "opn"):
            write_loop(folder, loop, tag, 3e6)
    return expected


@pytest.mark.parametrize("order", [1, -1])
def test_stab_reports_the_large_photodiode_margins_apart(tmp_path, monkeypatch, capsys, order):
    small = [1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 7e6, 8e6][::order]
    large = [2e5, 3e5, 4e5, 6e5, 8e5, 1e6, 1.5e6, 3e6][::order]
    expected = write_stab(tmp_path, small, large)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "stab")
    assert status == 0
    assert figures["pm_tia_deg"] == [pytest.approx(value, abs=0.5) for value in expected["tia"]]
    assert figures["pm_tia_20p_deg"] == [pytest.approx(value, abs=0.5) for value in expected["tia20p"]]
    assert min(figures["pm_tia_20p_deg"]) < 40 < min(figures["pm_tia_deg"])
    assert len(figures["pm_amp_deg"]) == 48


def test_stab_missing_large_photodiode_run_fails(tmp_path, monkeypatch, capsys):
    write_stab(tmp_path, [4e6] * 8, [1e6] * 8)
    (tmp_path / "stab_tia20p_c2_f15_i.dat").unlink()
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "stab")
    assert status == 1
    assert "stab_tia20p_c2_f15_i.dat" in err
    assert len(figures.get("pm_tia_20p_deg", [])) == 5


def test_stab_garbled_large_photodiode_run_fails(tmp_path, monkeypatch, capsys):
    write_stab(tmp_path, [4e6] * 8, [1e6] * 8)
    (tmp_path / "stab_tia20p_c0_f0_v.dat").write_text("frequency v(iin) v(iin) v(fb) v(fb)\n1 2 x 3 4\n")
    status, _, err = run_post(monkeypatch, capsys, tmp_path, "stab")
    assert status == 1
    assert "unparsed" in err


def test_psrr_off_frequency_fails(tmp_path, monkeypatch, capsys):
    write_psrr(tmp_path, dark=0.01, lit=0.01)
    write_complex(tmp_path / "psrr_f0_dark.dat", np.array([217.0]), {"v(outp,outn)": np.array([0.01])})
    status, _, err = run_psrr(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "1 kHz" in err


# DCOC range

def dcoc_line(offset, step):
    return [offset - step * (code - 8) for code in range(16)]


def test_dcoc_step_and_reach_of_a_line():
    step, reach = measure.dcoc_step_and_reach(dcoc_line(-6.0, 3.0))
    assert step == pytest.approx(3.0)
    assert reach == pytest.approx(18.0)
    step, reach = measure.dcoc_step_and_reach(dcoc_line(-12.0, 6.0))
    assert step == pytest.approx(6.0)
    assert reach == pytest.approx(36.0)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("code", [0, 7, 14])
def test_dcoc_step_finds_the_largest_step_in_either_order(order, code):
    outputs = dcoc_line(0.0, 2.0)
    for later in range(code + 1, 16):
        outputs[later] -= 1.5
    step, _ = measure.dcoc_step_and_reach(outputs[::order])
    assert step == pytest.approx(3.5)


@pytest.mark.parametrize("order", [1, -1])
def test_dcoc_reach_takes_the_nearer_end_in_either_order(order):
    outputs = dcoc_line(5.0, 2.0)
    _, reach = measure.dcoc_step_and_reach(outputs[::order])
    assert reach == pytest.approx(9.0)
    _, reach = measure.dcoc_step_and_reach([-value for value in outputs[::order]])
    assert reach == pytest.approx(9.0)


def test_dcoc_reach_is_negative_off_zero():
    _, reach = measure.dcoc_step_and_reach(dcoc_line(30.0, 2.0))
    assert reach == pytest.approx(-16.0)
    _, reach = measure.dcoc_step_and_reach(dcoc_line(-30.0, 2.0))
    assert reach == pytest.approx(-14.0)


def test_dcoc_range_refuses_a_gap():
    outputs = dcoc_line(0.0, 2.0)
    outputs[3] = float("nan")
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.dcoc_step_and_reach(outputs)
    with pytest.raises(measure.MeasureError, match="at least two"):
        measure.dcoc_step_and_reach([1.0])


def write_dcoc_tables(folder, rows):
    for coarse, row in enumerate(rows):
        for code, value in enumerate(row):
            write_table(folder / f"dcoc_c{coarse}_{code}.dat", ["v(outp,outn)"], [[value * 1e-3]])


def test_dcoc_range_bench(tmp_path, monkeypatch, capsys):
    rows = [dcoc_line(-8.0, 3.0), dcoc_line(-4.0, 2.0), dcoc_line(0.0, 1.0), dcoc_line(1.0, 2.5)]
    write_dcoc_tables(tmp_path, rows)
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "dcoc_range")
    assert status == 0
    assert figures == {"dcoc_step_mv": [pytest.approx(value, abs=1e-3) for value in (3.0, 2.0, 1.0, 2.5)],
                       "dcoc_reach_mv": [pytest.approx(value, abs=1e-3) for value in (16.0, 12.0, 7.0, 16.5)]}
    assert "dcoc_range.csv" in err
    lines = (tmp_path / "dcoc_range.csv").read_text().splitlines()
    assert len(lines) == 5
    assert lines[1].split(",")[1] == "16.00"


def test_dcoc_range_bench_missing_code_fails(tmp_path, monkeypatch, capsys):
    write_dcoc_tables(tmp_path, [dcoc_line(0.0, 2.0)] * 4)
    (tmp_path / "dcoc_c3_15.dat").unlink()
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "dcoc_range")
    assert status == 1
    assert figures == {}
    assert "dcoc_c3_15.dat" in err


def test_dcoc_range_bench_garbled_code_fails(tmp_path, monkeypatch, capsys):
    write_dcoc_tables(tmp_path, [dcoc_line(0.0, 2.0)] * 4)
    (tmp_path / "dcoc_c1_8.dat").write_text("v(outp,outn)\n-0.0o2\n")
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "dcoc_range")
    assert status == 1
    assert figures == {}
    assert "unparsed" in err


def write_noise(folder, name, density_1k, density_20k):
    freq = np.logspace(1, 5, 81)
    # flat to 1 kHz, then a straight line in log frequency up to the 20 kHz value and beyond
    slope = (density_20k - density_1k) / math.log10(20)
    density = np.where(freq <= 1e3, density_1k, density_1k + slope * np.log10(freq / 1e3))
    write_table(folder / name, ["frequency", "inoise_spectrum", "onoise_spectrum"],
                [freq, density, density * 2e6])


@pytest.mark.parametrize("small, large", [(0.2e-12, 0.35e-12), (0.35e-12, 0.2e-12)])
def test_noise_takes_each_photodiode_from_its_own_run(tmp_path, monkeypatch, capsys, small, large):
    write_noise(tmp_path, "noise.dat", 0.25e-12, small)
    write_noise(tmp_path, "noise_20p.dat", 0.3e-12, large)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "noise")
    assert status == 0
    assert figures["irn_1k_pa"] == [pytest.approx(0.25, rel=1e-3)]
    assert figures["irn_20k_pa"] == [pytest.approx(small * 1e12, rel=1e-3)]
    assert figures["irn_20k_20p_pa"] == [pytest.approx(large * 1e12, rel=1e-3)]
    assert len(figures["dr_db"]) == 1


def test_noise_missing_large_photodiode_run_fails(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path, "noise.dat", 0.25e-12, 0.2e-12)
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "noise")
    assert status == 1
    assert "noise_20p.dat" in err
    assert "irn_20k_20p_pa" not in figures


def test_noise_large_photodiode_run_without_its_column_fails(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path, "noise.dat", 0.25e-12, 0.2e-12)
    freq = np.logspace(1, 5, 81)
    write_table(tmp_path / "noise_20p.dat", ["frequency", "onoise_spectrum"], [freq, np.full_like(freq, 1e-6)])
    status, _, err = run_post(monkeypatch, capsys, tmp_path, "noise")
    assert status == 1
    assert "no column inoise_spectrum" in err


@pytest.mark.parametrize("order", [1, -1])
def test_stab_codes_reports_every_middle_fine_code(tmp_path, monkeypatch, capsys, order):
    poles = list(np.linspace(2e5, 3e6, 56))[::order]
    expected = []
    for index, (coarse, fine) in enumerate((c, f) for c in range(4) for f in range(1, 15)):
        expected.append(write_loop(tmp_path, "tia20p", f"c{coarse}_f{fine}", poles[index]))
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "stab_codes")
    assert status == 0
    assert figures["pm_tia_20p_deg"] == [pytest.approx(value, abs=0.5) for value in expected]
    assert min(figures["pm_tia_20p_deg"]) < 50 < max(figures["pm_tia_20p_deg"])


def test_stab_codes_missing_code_fails(tmp_path, monkeypatch, capsys):
    for coarse in range(4):
        for fine in range(1, 15):
            if (coarse, fine) != (2, 7):
                write_loop(tmp_path, "tia20p", f"c{coarse}_f{fine}", 1e6)
    status, _, err = run_post(monkeypatch, capsys, tmp_path, "stab_codes")
    assert status == 1
    assert "stab_tia20p_c2_f7" in err
