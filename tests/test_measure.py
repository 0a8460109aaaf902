import pathlib

import numpy as np
import pytest

from essfot import measure, post
from essfot.waveform import MeasurementError, crossings, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"


def load_pulses():
    return read_wrdata(CASES / "pulses.dat", ["v(lx)", "v(vinb)"])


# ON-TIME

def test_on_time_known_answer():
    wave = load_pulses()
    widths = measure.low_pulse_widths(wave["time"], wave["v(lx)"], 1.1, 10e-6, 8)
    assert np.mean(widths) == pytest.approx(500e-9, abs=1e-9)


def test_on_time_swapped_edges_give_the_gap():
    wave = load_pulses()
    gaps = measure.high_pulse_widths(wave["time"], wave["v(lx)"], 1.1, 10e-6, 8)
    assert np.mean(gaps) == pytest.approx(1500e-9, abs=1e-9)


def test_on_time_needs_enough_pulses():
    wave = load_pulses()
    with pytest.raises(MeasurementError):
        measure.low_pulse_widths(wave["time"], wave["v(lx)"], 1.1, 35e-6, 8)


def test_turn_on_counted_once_through_a_gate_dip():
    # two turn-ons, the first dips back below half of VIN for 2 ns on its way up
    time = np.array([0, 10, 11, 12, 14, 15, 16, 500, 501, 1000, 1001, 1500, 1501]) * 1e-9
    gate = np.array([0, 0, 1.5, 0.9, 0.9, 1.5, 2.2, 2.2, 0, 0, 2.2, 2.2, 0])
    edges = measure.rearmed_rises(time, gate, 1.1, 0.22)
    assert len(edges) == 2
    assert edges[0] == pytest.approx(10.73e-9, abs=0.01e-9)


def test_crossing_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert crossings(time, values, 1.0, "rise") == pytest.approx([0.5])
    assert crossings(time, values, 1.0, "fall") == pytest.approx([2.5])


# WORST AND BAND

@pytest.mark.parametrize("widths", [[499.0] * 7 + [378.0], [378.0] + [499.0] * 7, [481.0, 521.0], [521.0, 481.0]])
def test_farthest_width_is_not_hidden_by_the_mean(widths):
    expected = max(widths, key=lambda width: abs(width - 500.0))
    assert measure.farthest_from(widths, 500.0) == pytest.approx(expected)


def test_farthest_of_nothing_fails():
    with pytest.raises(MeasurementError):
        measure.farthest_from([], 500.0)


def test_sampled_events_take_the_first_sample_past_the_level():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 0.4, 0.7, 1.0, 0.2, 0.0])
    events, rising = measure.sampled_events(time, values, 0.6)
    assert events == pytest.approx([2.0, 4.0])
    assert list(rising) == [True, False]

@pytest.mark.parametrize("values", [[0.4, -0.9, 0.2], [0.2, -0.9, 0.4], [-0.9, 0.4, 0.2]])
def test_worst_magnitude_in_any_order(values):
    assert measure.worst_magnitude(values) == pytest.approx(-0.9)


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_magnitude_unequal_pair(values):
    assert measure.worst_magnitude(values) == pytest.approx(3.0)


def test_band_entry_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([2.8, 2.9, 3.0])
    assert measure.band_entry(time, values, 2.91, 3.09, 0.0) == pytest.approx(1.1)


def test_band_entry_from_above():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([3.3, 3.2, 3.0])
    assert measure.band_entry(time, values, 2.91, 3.09, 0.0) == pytest.approx(1.0 + 0.11 / 0.2)


# CYCLES

def test_cycle_window_skips_a_glitch_inside_a_burst():
    # bursts start at 10, 40 and 70 us; a 0.2 us dip at 42 us is a glitch, not a cycle
    time = np.linspace(0, 100e-6, 100001)
    request = np.zeros_like(time)
    for start in (10e-6, 40e-6, 70e-6):
        request[(time >= start) & (time < start + 8e-6)] = 2.2
    request[(time >= 42e-6) & (time < 42.2e-6)] = 0.0
    start, stop = measure.cycle_window(time, request, 1.1, 2)
    assert start == pytest.approx(10e-6, abs=2e-9)
    assert stop == pytest.approx(70e-6, abs=2e-9)


def test_cycle_window_needs_enough_cycles():
    time = np.linspace(0, 100e-6, 1001)
    request = np.where((time > 10e-6) & (time < 20e-6), 2.2, 0.0)
    with pytest.raises(MeasurementError):
        measure.cycle_window(time, request, 1.1, 1)


# EFFICIENCY

def test_efficiency_known_answer():
    time = np.linspace(0, 10e-6, 1001)
    ripple = 1 + 0.3 * np.sin(2 * np.pi * time / 2.5e-6)
    input_power = 3.75e-3 * ripple
    output_power = np.full_like(time, 3.0e-3)
    assert measure.efficiency_pct(time, input_power, output_power, 0, 10e-6) == pytest.approx(80.0, abs=0.01)


def test_efficiency_with_a_swapped_sign_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError):
        measure.efficiency_pct(time, -np.full_like(time, 3.75e-3), np.full_like(time, 3e-3), 0, 10e-6)


def test_efficiency_window_outside_record_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError):
        measure.efficiency_pct(time, np.ones_like(time), np.ones_like(time), 0, 20e-6)


# BROKEN FILES

@pytest.mark.parametrize("name", ["truncated.dat", "garbled.dat", "missing.dat"])
def test_broken_files_fail(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name, ["v(lx)", "v(vinb)"])


def test_wrong_columns_fail():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "pulses.dat", ["v(vinb)", "v(lx)"])


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "empty.dat", ["v(lx)"])


# START-UP FIGURES

def test_startup_figures(tmp_path, capsys):
    (tmp_path / "startup.dat").write_bytes((CASES / "converter.dat").read_bytes())
    assert post.main(["startup", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["t_band_us"]) == pytest.approx(52.8, abs=0.2)
    assert float(printed["vout_max"]) == pytest.approx(3.005, abs=1e-4)
    assert float(printed["vout_mean"]) == pytest.approx(3.0, abs=2e-4)
    assert float(printed["il_turn_on_max_ma"]) == pytest.approx(0.7, abs=1e-3)
    assert float(printed["lx_peak_v"]) == pytest.approx(3.45, abs=1e-6)
    assert float(printed["t_cal_us"]) == pytest.approx(29.0, abs=0.2)


def test_startup_on_a_truncated_file_fails(tmp_path):
    lines = (CASES / "converter.dat").read_text().splitlines()
    (tmp_path / "startup.dat").write_text("\n".join(lines[:500]) + "\n")
    assert post.main(["startup", "--folder", str(tmp_path)]) == 1


# CALIBRATION FIGURES

def test_calibration_figures(tmp_path, capsys):
    (tmp_path / "calibration.dat").write_bytes((CASES / "calibration.dat").read_bytes())
    assert post.main(["calibration", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ton_ns"]) == pytest.approx(378.0, abs=0.5)
    assert float(printed["ton_max_ns"]) == pytest.approx(502.0, abs=0.5)
    assert float(printed["path_difference_ns"]) == pytest.approx(12.0, abs=0.5)
    assert float(printed["clk_half_min_ns"]) == pytest.approx(62.5, abs=0.01)
    assert float(printed["clk_half_max_ns"]) == pytest.approx(62.5, abs=0.01)
    assert float(printed["slot_min_ns"]) == pytest.approx(625.0, abs=0.01)
    assert float(printed["slot_max_ns"]) == pytest.approx(625.0, abs=0.01)
    assert float(printed["ton_uncal_ns"]) == pytest.approx(480.0, abs=0.5)
    assert float(printed["t_cal_us"]) == pytest.approx(11.0, abs=0.01)
    assert int(float(printed["code"])) == 13


def test_calibration_without_its_pulses_fails(tmp_path):
    lines = (CASES / "calibration.dat").read_text().splitlines()
    cut = next(index for index, line in enumerate(lines[2:], start=2) if float(line.split()[0]) > 14e-6)
    (tmp_path / "calibration.dat").write_text("\n".join(lines[:cut]) + "\n")
    assert post.main(["calibration", "--folder", str(tmp_path)]) == 1
