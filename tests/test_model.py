"""Tests of the model bench"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))

import measure  # noqa: E402
import model  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_complex(path, freq, name, values):
    write_table(path, ["frequency", name, name], [freq, np.real(values), np.imag(values)])


# Slope, clip, settling and tone

def test_slope_of_a_line():
    x = np.array([-2e-9, 0, 2e-9])
    assert measure.linear_slope(x, 0.5 + 1.2e6 * x) == pytest.approx(1.2e6)
    assert measure.linear_slope(x, 0.5 - 1.2e6 * x) == pytest.approx(-1.2e6)


def test_slope_needs_two_distinct_points():
    with pytest.raises(measure.MeasureError, match="at least two points"):
        measure.linear_slope([1.0], [2.0])
    with pytest.raises(measure.MeasureError, match="distinct"):
        measure.linear_slope([1.0, 1.0], [2.0, 3.0])


def clipped(x, top, bottom):
    return np.clip(1.9 * (x - 0.5), -bottom, top)


@pytest.mark.parametrize("top, bottom", [(1.3, 0.7), (0.7, 1.3)])
def test_clip_takes_the_smaller_side_in_either_order(top, bottom):
    x = np.arange(0, 1.8001, 0.005)
    assert measure.clip_level(x, clipped(x, top, bottom), 0.5) == pytest.approx(0.7, abs=0.01)


def test_clip_on_one_side_only():
    x = np.arange(0, 1.8001, 0.005)
    assert measure.clip_level(x, clipped(x, 1.3, 10), 0.5) == pytest.approx(1.3, abs=0.01)
    assert measure.clip_level(x, clipped(x, 10, 0.9), 0.5) == pytest.approx(0.9, abs=0.01)


def test_clip_needs_a_clip():
    x = np.arange(0, 1.8001, 0.005)
    with pytest.raises(measure.MeasureError, match="never clips"):
        measure.clip_level(x, 1.9 * x, 0.5)
    with pytest.raises(measure.MeasureError, match="does not pass"):
        measure.clip_level(x, clipped(x, 1, 1), 2.0)


@pytest.mark.parametrize("direction", [1, -1])
def test_settling_of_an_exponential(direction):
    time = np.linspace(0, 50e-6, 50001)
    for tau in (2e-6, 4e-6):
        values = 0.3 + direction * (1 - np.exp(-np.maximum(time - 5e-6, 0) / tau))
        expected = tau * math.log(100)
        assert measure.settle_time(time, values, 5e-6, 50e-6) == pytest.approx(expected, rel=0.01)


def test_settling_must_end_inside_the_window():
    time = np.linspace(0, 50e-6, 5001)
    values = 1 - np.exp(-time / 10e-6)
    with pytest.raises(measure.MeasureError, match="still settling"):
        measure.settle_time(time, values, 0, 50e-6)
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.settle_time(time, np.ones_like(time), 0, 50e-6)


def test_tone_amplitude():
    time = np.arange(0, 3e-3, 1e-6)
    signal = 0.2 + 3e-3 * np.sin(2 * math.pi * 1e3 * time + 1.1)
    assert abs(measure.tone(time, signal, 1e3)) == pytest.approx(3e-3, rel=1e-4)
    with pytest.raises(measure.MeasureError, match="shorter"):
        measure.tone(time[:1500], signal[:1500], 1e3)


def test_pole_of_one_pole_and_of_a_peaking_loop():
    freq = np.logspace(2, 7, 201)
    for pole in (80e3, 160e3):
        assert measure.closed_loop_pole_hz(freq, 1e6 / (1 + 1j * freq / pole)) == pytest.approx(pole, rel=0.01)
    ratio = 1j * freq / 1e6
    peaking = 1e3 / (1 + 2 * 0.2 * ratio + ratio ** 2)
    assert measure.closed_loop_pole_hz(freq, peaking) == pytest.approx(1e6 * math.sqrt(1 - 2 * 0.2 ** 2), rel=0.03)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.closed_loop_pole_hz(freq, 1e6 / (1 + 1j * freq / 1e8))


# Parameters from the block tables

def test_string_resistance_and_its_sign(tmp_path):
    current = np.array([-5e-9, 5e-9])
    write_table(tmp_path / "string_c3_f15.dat", ["i-sweep", "v(tia)", "v(iin)", "v(vrep)"],
                [current, 0.53 + 1.2e6 * current, 0.53 - 1e3 * current, [0.53, 0.53]])
    assert model.string_resistance(str(tmp_path), 3, 15) == pytest.approx(1.201e6)
    write_table(tmp_path / "string_c0_f0.dat", ["i-sweep", "v(tia)", "v(iin)", "v(vrep)"],
                [current, 0.53 - 1.2e6 * current, 0.53 * np.ones(2), [0.53, 0.53]])
    assert model.string_resistance(str(tmp_path), 0, 0) == pytest.approx(-1.2e6)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        model.string_resistance(str(tmp_path), 1, 2)
    (tmp_path / "pole_c1_f2.dat").write_text("frequency v(tia,vrep) v(tia,vrep)\n100 1e6 x\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        model.tia_pole(str(tmp_path), 1, 2)


def converter_tables(folder, gain, top, step):
    level = 0.53
    write_table(folder / "conv_op.dat", ["avdd", "v(outp)", "v(outn)"], [[1.8], [0.904], [0.901]])
    tia = np.arange(0, 1.8001, 0.005)
    write_table(folder / "conv_sweep.dat", ["v-sweep", "v(tia)", "v(outp,outn)"],
                [tia, tia, np.clip(0.003 + gain * (tia - level), -5, top)])
    for code in range(16):
        write_table(folder / f"conv_dcoc_{code}.dat", ["avdd", "v(outp,outn)"], [[1.8], [0.003 + step * (code - 8)]])
    freq = np.logspace(2, 8, 61)
    write_complex(folder / "conv_ac.dat", freq, "v(outp,outn)", gain / (1 + 1j * freq / 600e3))
    return level


def test_converter_figures(tmp_path):
    level = converter_tables(tmp_path, 1.94, 1.3, -6.8e-3)
    figures = model.converter(str(tmp_path), level)
    assert figures["conv_gain"] == pytest.approx(1.94, rel=1e-6)
    assert figures["swing_v"] == pytest.approx(1.297, abs=0.01)
    assert figures["dcoc_step_v"] == pytest.approx(-6.8e-3, rel=1e-6)
    assert figures["offset_v"] == pytest.approx(3e-3)
    assert figures["cm_offset_v"] == pytest.approx(2.5e-3)
    assert figures["pole_conv_hz"] == pytest.approx(600e3, rel=0.02)


def test_wake_times(tmp_path):
    time = np.linspace(0, 120e-6, 12001)

    def rise(start, tau, size):
        return size * (1 - np.exp(-np.maximum(time - start, 0) / tau))

    clamp = np.where(time < 112e-6, 0.2, 0.2 * np.exp(-np.maximum(time - 112e-6, 0) / 50e-9))
    write_table(tmp_path / "wake.dat",
                ["time", "v(xafe.xbias.ndiode)", "v(xafe.tia,xafe.vrep)",
                 "v(outp_i,outn_i)", "v(outp,outn)"],
                [time, rise(2e-6, 0.1e-6, 0.6), rise(12e-6, 3e-6, 0.1), rise(72e-6, 0.5e-6, 0.19), clamp])
    figures = model.wake(str(tmp_path))
    assert figures["wake_bias_us"] == pytest.approx(0.1 * math.log(100), abs=0.02)
    assert figures["wake_tia_us"] == pytest.approx(3 * math.log(100), rel=0.02)
    assert figures["wake_sdc_us"] == pytest.approx(0.5 * math.log(100), rel=0.02)
    assert figures["clamp_tau_us"] == pytest.approx(0.05, rel=0.05)


def test_model_transimpedance_of_a_known_tone(tmp_path):
    time = np.arange(0, 2.001e-3, 1e-6)
    current = 10e-9 * np.sin(2 * math.pi * 1e3 * time)
    write_table(tmp_path / "model_tz_c3_f15.dat", ["time", "iin", "v(outp,outn)"],
                [time, current, 0.004 + 2e6 * current])
    assert model.model_transimpedance(str(tmp_path), 3, 15) == pytest.approx(126.02, abs=0.01)


# The model reading a written parameter file

SCALARS = {"conv_gain": 1.94, "pole_conv_hz": 650e3, "noise_a_rthz": 0.2e-12, "vcm": 0.9, "cm_offset_v": 0.002,
           "offset_v": -0.001, "dcoc_step_v": -0.007, "swing_v": 1.3, "wake_bias_us": 0.1, "wake_tia_us": 10,
           "wake_sdc_us": 2, "clamp_tau_us": 0.01}

DC_BENCH = """`timescale 1ns / 1ps
module dc_tb;
  real iin, outp, outn;
  logic [1:0] coarse = 2'd3;
  logic [3:0] fine = 4'd15, dcoc = 4'd10;
  logic en_bias = 1'b1, en_tia = 1'b1, en_sdc = 1'b1, clamp = 1'b0;
  turia_model #(.PARAMS("model.params"), .NOISE(1'b0)) dut (.*);
  initial begin
    iin = 20e-9;
    #200000 $display("differential %.9e", outp - outn);
    $finish;
  end
endmodule
"""


def run_dc_bench(folder):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    (folder / "dc_tb.sv").write_text(DC_BENCH)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "dc_tb.vvp", "dc_tb.sv",
                               os.path.join(ROOT, "model", "turia_model.sv")], cwd=folder,
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", "dc_tb.vvp"], cwd=folder, capture_output=True, text=True)


def test_model_follows_the_written_parameters(tmp_path):
    resistances = [1e3 * (code + 1) for code in range(64)]
    resistances[63] = 1.1e6
    model.write_params(str(tmp_path / "model.params"), "tt", SCALARS, resistances, [80e3] * 64)
    result = run_dc_bench(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    differential = float(result.stdout.split("differential")[1].split()[0])
    expected = 1.94 * 1.1e6 * 20e-9 - 0.001 + 2 * -0.007
    assert differential == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_model_stops_on_a_bad_parameter_file(tmp_path, damage):
    model.write_params(str(tmp_path / "model.params"), "tt", SCALARS, [1e3] * 64, [80e3] * 64)
    lines = (tmp_path / "model.params").read_text().splitlines()
    if damage == "missing":
        lines = [line for line in lines if not line.startswith("r_string_ohm 17 ")]
    else:
        lines = [line.replace("swing_v 1.3", "swing_v 1,3") for line in lines]
    (tmp_path / "model.params").write_text("\n".join(lines) + "\n")
    result = run_dc_bench(tmp_path)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


# Records

def test_line_departure_of_a_clipped_line():
    current = np.linspace(0, 2e-6, 401)
    output = np.minimum(-0.001 + 1.68e6 * current, 1.3)
    departure, level = measure.line_departure(current, output)
    assert level == pytest.approx(1.3)
    # the first 5 nA step past 1% under the line, (1.3 + 0.01 * 0.001) / 0.99 on the line
    edge = ((1.3 + 1e-5) / 0.99 + 0.001) / 1.68e6
    assert edge < departure <= edge + 5e-9
    doubled = np.minimum(-0.001 + 3.36e6 * current, 1.3)
    assert edge / 2 < measure.line_departure(current, doubled)[0] <= edge / 2 + 5e-9


def test_line_departure_needs_a_departure():
    current = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError, match="stays within"):
        measure.line_departure(current, 1e6 * current)


def test_density_of_white_noise():
    rng = np.random.default_rng(3)
    interval = 1e-6
    for sigma in (1e-3, 2e-3):
        freq, density = measure.amplitude_density(rng.normal(0, sigma, 2 ** 16), interval, 1024)
        inside = (freq > 1e3) & (freq < 400e3)
        assert np.sqrt(np.mean(density[inside] ** 2)) == pytest.approx(sigma * math.sqrt(2 * interval), rel=0.03)
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.amplitude_density(np.zeros(100), interval, 1024)


@pytest.mark.parametrize("order", [1, -1])
def test_best_trim_in_either_order(order):
    outputs = [order * (0.0061 - 0.0068 * code) for code in range(16)]
    assert measure.best_trim(outputs) == (1, pytest.approx(order * -0.0007))
    assert measure.best_trim(outputs[::-1]) == (14, pytest.approx(order * -0.0007))
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.best_trim([0.001, float("nan")])


def test_records_read_the_parameter_file(tmp_path):
    import model_records
    path = tmp_path / "model.params"
    model.write_params(str(path), "tt", SCALARS, [1e3] * 64, [80e3] * 64)
    scalars, tables = model_records.read_params(str(path))
    assert scalars["conv_gain"] == pytest.approx(1.94)
    assert tables["r_string_ohm"][63] == pytest.approx(1e3)
    path.write_text(path.read_text().replace("swing_v 1.3", "swing_v 1.3 V"))
    with pytest.raises(measure.MeasureError, match="cannot read"):
        model_records.read_params(str(path))
    with pytest.raises(measure.MeasureError, match="no such file"):
        model_records.read_params(str(tmp_path / "absent.params"))
