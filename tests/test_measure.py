import pathlib
import re

import numpy as np
import pytest

from essfot import cputime, measure, post
from essfot.waveform import MeasurementError, crossings, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"


def copy_bound(folder):
    (folder / "bound.dat").write_bytes((CASES / "bound.dat").read_bytes())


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


@pytest.mark.parametrize("excursion, back, entry", [(2.85, 2.95, 5.6), (3.15, 3.07, 5.75)])
def test_band_entry_is_the_last_entry(excursion, back, entry):
    # first in before 1, out again at 4 and 5, back in between 5 and 6
    time = np.arange(8.0)
    values = np.array([2.8, 2.92, 3.0, 3.0, excursion, excursion, back, 3.0])
    assert measure.band_entry(time, values, 2.91, 3.09, 0.0) == pytest.approx(entry)


def test_band_entry_ignores_what_came_before_the_start():
    time = np.arange(5.0)
    values = np.array([2.0, 3.0, 3.0, 3.0, 3.0])
    assert measure.band_entry(time, values, 2.91, 3.09, 2.0) == pytest.approx(2.0)


def test_band_entry_outside_at_the_end_fails():
    time = np.arange(5.0)
    values = np.array([2.8, 3.0, 3.0, 3.0, 2.9])
    with pytest.raises(MeasurementError):
        measure.band_entry(time, values, 2.91, 3.09, 0.0)


# CYCLES

def bursts_with_a_glitch():
    """fb_low high for 8 us from 10, 40 and 70 us, with a 0.2 us dip at 42 us."""
    time = np.linspace(0, 100e-6, 100001)
    request = np.zeros_like(time)
    for start in (10e-6, 40e-6, 70e-6):
        request[(time >= start) & (time < start + 8e-6)] = 2.2
    request[(time >= 42e-6) & (time < 42.2e-6)] = 0.0
    return time, request


def test_cycle_window_skips_a_glitch_inside_a_burst():
    # bursts start at 10, 40 and 70 us; the dip at 42 us is a glitch, not a cycle
    time, request = bursts_with_a_glitch()
    start, stop = measure.cycle_window(time, request, 1.1, 2)
    assert start == pytest.approx(10e-6, abs=2e-9)
    assert stop == pytest.approx(70e-6, abs=2e-9)


def test_four_cycles_need_five_starts():
    time = np.linspace(0, 100e-6, 100001)
    request = np.zeros_like(time)
    for start in (10e-6, 30e-6, 50e-6, 70e-6):
        request[(time >= start) & (time < start + 4e-6)] = 2.2
    assert measure.cycle_window(time, request, 1.1, 3) == pytest.approx((10e-6, 70e-6), abs=2e-9)
    with pytest.raises(MeasurementError):
        measure.cycle_window(time, request, 1.1, post.EFFICIENCY_CYCLES)


def test_cycle_window_needs_enough_cycles():
    time = np.linspace(0, 100e-6, 1001)
    request = np.where((time > 10e-6) & (time < 20e-6), 2.2, 0.0)
    with pytest.raises(MeasurementError):
        measure.cycle_window(time, request, 1.1, 1)


def test_cycle_end_window_skips_a_glitch_and_a_short_gap():
    # bursts end at 18, 48, 63 and 78 us; the dip at 42 us and a 2 us gap at 60 us end none
    time, request = bursts_with_a_glitch()
    request[(time >= 58e-6) & (time < 60e-6)] = 2.2
    request[(time >= 60e-6) & (time < 62e-6)] = 0.0
    request[(time >= 62e-6) & (time < 63e-6)] = 2.2
    assert measure.cycle_end_window(time, request, 1.1, 3) == pytest.approx((18e-6, 78e-6), abs=2e-9)
    assert measure.cycle_end_window(time, request, 1.1, 2) == pytest.approx((48e-6, 78e-6), abs=2e-9)
    assert measure.cycle_end_window(time, request, 1.1, 1, after=20e-6) == pytest.approx((63e-6, 78e-6), abs=2e-9)


def test_cycle_end_window_needs_the_last_gap():
    # the run stops 3 us after the second burst ends, too soon to tell that burst from a glitch
    time = np.linspace(0, 51e-6, 51001)
    request = np.where(((time > 10e-6) & (time < 20e-6)) | ((time > 40e-6) & (time < 48e-6)), 2.2, 0.0)
    with pytest.raises(MeasurementError):
        measure.cycle_end_window(time, request, 1.1, 1)
    longer = np.linspace(0, 60e-6, 60001)
    request = np.where(((longer > 10e-6) & (longer < 20e-6)) | ((longer > 40e-6) & (longer < 48e-6)), 2.2, 0.0)
    assert measure.cycle_end_window(longer, request, 1.1, 1) == pytest.approx((20e-6, 48e-6), abs=2e-9)


# EFFICIENCY

def storage_case():
    # 3.75 mW in and 3 mW out from 10 us to 110 us; the capacitor swings 5 mV in between but reads
    # 3.000 V at 10 us and 3.001 V at 110 us
    time = np.linspace(0, 120e-6, 1201)
    ripple = 1 + 0.3 * np.sin(2 * np.pi * time / 2.5e-6)
    input_power = 3.75e-3 * ripple
    output_power = np.full_like(time, 3.0e-3)
    vcap = 3.0 + 1e-5 * (time - 10e-6) / 1e-6 + 0.005 * np.sin(2 * np.pi * (time - 10e-6) / 40e-6)
    return time, input_power, output_power, vcap


def test_efficiency_counts_the_capacitor_energy():
    # 375 nJ in, 300 nJ out; 0.5 * 4.7 uF * (3.001^2 - 3.000^2) V^2 = 2.35 uF * 0.006001 V^2 = 14.10235 nJ
    # stored, so (300 + 14.10235) / 375 = 83.7606%, against 80% without it and 87.5% with it twice
    time, input_power, output_power, vcap = storage_case()
    efficiency = measure.efficiency_with_storage_pct(time, input_power, output_power, vcap, 4.7e-6, 10e-6, 110e-6)
    assert efficiency == pytest.approx(83.7606, abs=1e-3)


def test_efficiency_with_swapped_window_ends_fails():
    time, input_power, output_power, vcap = storage_case()
    with pytest.raises(MeasurementError):
        measure.efficiency_with_storage_pct(time, input_power, output_power, vcap, 4.7e-6, 110e-6, 10e-6)


def test_efficiency_with_a_swapped_sign_fails():
    time, input_power, output_power, vcap = storage_case()
    with pytest.raises(MeasurementError):
        measure.efficiency_with_storage_pct(time, -input_power, output_power, vcap, 4.7e-6, 10e-6, 110e-6)


def test_efficiency_window_outside_record_fails():
    time, input_power, output_power, vcap = storage_case()
    with pytest.raises(MeasurementError):
        measure.efficiency_with_storage_pct(time, input_power, output_power, vcap, 4.7e-6, 10e-6, 130e-6)


def test_efficiency_figures(tmp_path, capsys):
    (tmp_path / "efficiency.dat").write_bytes((CASES / "efficiency.dat").read_bytes())
    copy_bound(tmp_path)
    assert post.main(["efficiency", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # four 20 us cycles from 29.95 us: 3.752 mW * 80 us = 300.16 nJ in; 1 mA * 3.0005 V * 80 us = 240.04 nJ
    # into the load and 0.5 * 4.7 uF * (3.001^2 - 3.000^2) V^2 = 14.10235 nJ stored, 84.66896%
    assert float(printed["efficiency_pct"]) == pytest.approx(84.66896, abs=1e-3)
    assert float(printed["vout_mean"]) == pytest.approx(3.0005, abs=1e-5)
    assert int(float(printed["pulses"])) == 9
    assert float(printed["bound_pulses"]) == 0


def test_efficiency_with_four_cycle_starts_fails(tmp_path):
    lines = (CASES / "efficiency.dat").read_text().splitlines()
    cut = next(index for index, line in enumerate(lines[2:], start=2) if float(line.split()[0]) > 105e-6)
    (tmp_path / "efficiency.dat").write_text("\n".join(lines[:cut]) + "\n")
    assert post.main(["efficiency", "--folder", str(tmp_path)]) == 1


# BROKEN FILES

@pytest.mark.parametrize("name", ["truncated.dat", "garbled.dat", "missing.dat"])
def test_broken_files_fail(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name, ["v(lx)", "v(vinb)"])


@pytest.mark.parametrize("bench, case", [("startup", "converter.dat"), ("efficiency", "efficiency.dat")])
@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled"])
def test_broken_converter_files_fail(tmp_path, bench, case, damage):
    # damaged the way make_cases.py damages truncated.dat and garbled.dat
    lines = (CASES / case).read_text().splitlines()
    if damage == "truncated":
        (tmp_path / f"{bench}.dat").write_text("\n".join(lines[:1000] + [lines[1000][:15]]) + "\n")
    elif damage == "garbled":
        lines[600] = lines[600].replace("e-", "x-", 1)
        (tmp_path / f"{bench}.dat").write_text("\n".join(lines) + "\n")
    assert post.main([bench, "--folder", str(tmp_path)]) == 1


def test_wrong_columns_fail():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "pulses.dat", ["v(vinb)", "v(lx)"])


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "empty.dat", ["v(lx)"])


# START-UP FIGURES

def test_startup_figures(tmp_path, capsys):
    # the case's pin is in the band on a spike before the capacitor's ramp begins
    wave = read_wrdata(CASES / "converter.dat", post.CONVERTER)
    assert np.max(wave["v(voutb)"][wave["time"] < 33e-6]) > post.BAND[0]

    (tmp_path / "startup.dat").write_bytes((CASES / "converter.dat").read_bytes())
    write_edges(tmp_path / "edges.dat", double_done=False, double_zcd=True)
    copy_bound(tmp_path)
    assert post.main(["startup", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # enable reads at 0.95 us, between the samples of its step; the capacitor crosses 2.91 V 0.11 / 0.2 of the
    # way through its 40 to 65 us ramp, at 53.75 us, and the first spike on the pin enters the band at 32.5 us
    assert float(printed["t_band_us"]) == pytest.approx(52.8, abs=0.01)
    assert float(printed["vout_max"]) == pytest.approx(3.0 + 0.005 * np.sin(0.3 * np.pi) + 0.12, abs=1e-4)
    assert float(printed["vcap_max"]) == pytest.approx(3.005, abs=1e-4)
    # five spikes of 0.12 V * 1 ns in the last 10 us cycle add 60 uV to the mean
    assert float(printed["vout_mean"]) == pytest.approx(3.00006, abs=1e-5)
    # the capacitor's +-5 mV sine over that cycle
    assert float(printed["vcap_swing_mv"]) == pytest.approx(10.0, abs=1e-3)
    assert float(printed["il_turn_on_max_ma"]) == pytest.approx(0.7, abs=1e-3)
    assert float(printed["lx_peak_v"]) == pytest.approx(3.45, abs=1e-6)
    assert float(printed["t_cal_us"]) == pytest.approx(29.0, abs=0.2)
    assert float(printed["ramp_done_rises_max"]) == 1
    assert float(printed["zcd_out_rises_max"]) == 2
    assert float(printed["bound_pulses"]) == 0


def test_startup_without_its_edge_record_fails(tmp_path):
    (tmp_path / "startup.dat").write_bytes((CASES / "converter.dat").read_bytes())
    assert post.main(["startup", "--folder", str(tmp_path)]) == 1


def test_startup_with_the_capacitor_out_of_band_at_the_end_fails(tmp_path):
    lines = (CASES / "converter.dat").read_text().splitlines()
    fields = lines[-1].split()
    fields[2] = "2.9000000e+00"
    (tmp_path / "startup.dat").write_text("\n".join(lines[:-1] + [" ".join(fields)]) + "\n")
    assert post.main(["startup", "--folder", str(tmp_path)]) == 1


def test_startup_on_a_truncated_file_fails(tmp_path):
    lines = (CASES / "converter.dat").read_text().splitlines()
    (tmp_path / "startup.dat").write_text("\n".join(lines[:500]) + "\n")
    assert post.main(["startup", "--folder", str(tmp_path)]) == 1


# EDGE COUNTS

def write_edges(path, double_done, double_zcd):
    # three ramps of 500 ns every 2 us, each followed by a detector phase of 1 us; one ramp_done or
    # one zcd_out bounces once when asked
    time = np.arange(0, 6000, 1.0) * 1e-9
    phase = time % 2e-6
    ramp_run = np.where(phase < 520e-9, 2.2, 0.0)
    ramp_done = np.where((phase > 500e-9) & (phase < 530e-9), 2.2, 0.0)
    zcd_en = np.where((phase > 520e-9) & (phase < 1520e-9), 2.2, 0.0)
    zcd_out = np.where((phase > 530e-9) & (phase < 1400e-9), 2.2, 0.0)
    if double_done:
        ramp_done[(time > 2508e-9) & (time < 2512e-9)] = 0.0
    if double_zcd:
        zcd_out[(time > 4900e-9) & (time < 4903e-9)] = 0.0
    columns = np.column_stack([time, ramp_run, ramp_done, zcd_en, zcd_out])
    header = "time " + " ".join(post.EDGES)
    np.savetxt(path, columns, header=header, comments="", fmt="%.9e")


@pytest.mark.parametrize("double_done, double_zcd, done_max, zcd_max",
                         [(False, False, 1, 1), (True, False, 2, 1), (False, True, 1, 2)])
def test_edge_counts(tmp_path, capsys, double_done, double_zcd, done_max, zcd_max):
    write_edges(tmp_path / "edges.dat", double_done, double_zcd)
    post.edge_figures(tmp_path / "edges.dat", 2.2)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ramp_done_rises_max"]) == done_max
    assert float(printed["zcd_out_rises_max"]) == zcd_max


def test_edge_counts_before_the_first_window_are_ignored():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8]) * 1e-9
    window = np.array([0, 0, 0, 0, 1, 1, 1, 1, 1])
    values = np.array([0, 1, 0, 1, 0, 0, 1, 1, 1])
    assert measure.most_rises_per_window(time, values, 0.5, window, 0.5) == 1


def test_edge_counts_without_a_window_fail():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasurementError):
        measure.most_rises_per_window(time, np.array([0, 1, 0]), 0.5, np.zeros(3), 0.5)


# CALIBRATION FIGURES

def test_calibration_figures(tmp_path, capsys):
    (tmp_path / "calibration.dat").write_bytes((CASES / "calibration.dat").read_bytes())
    copy_bound(tmp_path)
    assert post.main(["calibration", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ton_ns"]) == pytest.approx(378.0, abs=0.5)
    assert float(printed["ton_max_ns"]) == pytest.approx(502.0, abs=0.5)
    assert float(printed["path_difference_ns"]) == pytest.approx(12.0, abs=0.5)
    assert float(printed["clk_half_min_ns"]) == pytest.approx(62.5, abs=0.01)
    assert float(printed["clk_half_max_ns"]) == pytest.approx(62.5, abs=0.01)
    assert float(printed["slot_min_ns"]) == pytest.approx(625.0, abs=0.01)
    assert float(printed["slot_max_ns"]) == pytest.approx(625.0, abs=0.01)
    # the two uncalibrated pulses are 595 and 597 ns long
    assert float(printed["ton_uncal_ns"]) == pytest.approx(596.0, abs=0.5)
    assert float(printed["ton_uncal_spread_ns"]) == pytest.approx(2.0, abs=0.1)
    assert float(printed["t_cal_us"]) == pytest.approx(11.0, abs=0.01)
    assert int(float(printed["code"])) == 13
    assert float(printed["bound_pulses"]) == 0


def test_calibration_command_in_the_cal_done_event_pairs_with_its_pulse(tmp_path, capsys):
    # the first pulse starts in the logic event that raises CAL_DONE, so its command falls through
    # the level at the same time as CAL_DONE rises through it
    columns = post.CALIBRATION
    wave = read_wrdata(CASES / "calibration.dat", columns)
    time = wave["time"]
    wave["v(cal_done)"] = np.interp(time, [0.0, 12.5e-6, 12.5e-6 + 1e-9, time[-1]], [0.0, 0.0, 1.2, 1.2])
    assert crossings(time, wave["v(cal_done)"], 0.6, "rise")[0] == crossings(time, wave["v(xessfot.sw_on_n)"], 0.6,
                                                                              "fall")[0]
    rows = [" ".join(["time"] + columns)]
    rows += [" ".join(f"{wave[name][index]:.12e}" for name in ["time"] + columns) for index in range(len(time))]
    (tmp_path / "calibration.dat").write_text("\n".join(rows) + "\n")
    copy_bound(tmp_path)
    assert post.main(["calibration", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # each command is 12 ns shorter than its own pulse, and LX, read at a third of its swing, reads a
    # third of its 1 ns edge shorter still: 11.67 ns; a command paired with the next pulse gives 12.00 ns
    assert float(printed["path_difference_ns"]) == pytest.approx(11.667, abs=0.01)
    assert float(printed["ton_ns"]) == pytest.approx(378.0, abs=0.5)


def test_uncalibrated_on_time_shorter_than_the_target(tmp_path, capsys):
    (tmp_path / "calibration.dat").write_bytes((CASES / "calibration_short.dat").read_bytes())
    copy_bound(tmp_path)
    assert post.main(["calibration", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ton_uncal_ns"]) == pytest.approx(422.0, abs=0.5)
    assert float(printed["ton_ns"]) == pytest.approx(378.0, abs=0.5)


def calibration_with_trim_enable(path, rise):
    wave = read_wrdata(CASES / "calibration.dat", post.CALIBRATION)
    time = wave["time"]
    if rise is None:
        wave["v(trim_en)"] = np.zeros_like(time)
    else:
        wave["v(trim_en)"] = np.interp(time, [0.0, rise, rise + 1e-9, time[-1]], [0.0, 0.0, 1.2, 1.2])
    rows = [" ".join(["time"] + post.CALIBRATION)]
    rows += [" ".join(f"{wave[name][index]:.12e}" for name in ["time"] + post.CALIBRATION) for index in range(len(time))]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("rise", [None, 15.0e-6])
def test_uncalibrated_on_time_needs_trim_enable_after_the_calibrated_pulses(tmp_path, rise):
    # no TRIM_EN rise at all, or one before the third calibrated pulse
    calibration_with_trim_enable(tmp_path / "calibration.dat", rise)
    assert post.main(["calibration", "--folder", str(tmp_path)]) == 1


def test_calibration_without_its_pulses_fails(tmp_path):
    lines = (CASES / "calibration.dat").read_text().splitlines()
    cut = next(index for index, line in enumerate(lines[2:], start=2) if float(line.split()[0]) > 14e-6)
    (tmp_path / "calibration.dat").write_text("\n".join(lines[:cut]) + "\n")
    assert post.main(["calibration", "--folder", str(tmp_path)]) == 1


# RUN COST

RUSAGE = """No. of Data Rows : 1125
Total analysis time (seconds) = 0.008091
Total iterations = 2251
Transient iterations = 2248
Transient timepoints = 1125
Accepted timepoints = 1125
Rejected timepoints = 0
Transient iterations for the last time point = 3
"""
SLOW = """Total analysis time (seconds) = 2.5
Total iterations = 9010
Transient iterations = 9000
Transient timepoints = 3007
Accepted timepoints = 3000
Rejected timepoints = 7
"""


def write_log(folder, name, text):
    (folder / name).mkdir(parents=True)
    (folder / name / "run.log").write_text(text)


def printed_rows(out):
    return {fields[0]: fields[1:] for fields in (re.split(r"\s{2,}", line.strip()) for line in out.splitlines())}


def test_run_cost_reads_the_rusage_lines(tmp_path):
    write_log(tmp_path, "fast", RUSAGE)
    cost = cputime.run_cost(tmp_path / "fast" / "run.log")
    assert cost == {"elapsed_s": pytest.approx(0.008091), "accepted": 1125, "rejected": 0, "iterations": 2248}


def test_run_cost_rows_and_sums(tmp_path, capsys):
    write_log(tmp_path, "spec/calibration/tt", RUSAGE)
    write_log(tmp_path, "spec/calibration/ss_cold", SLOW)
    write_log(tmp_path, "spec/quiescent/tt", "Total elapsed time (seconds) = 1.25\n")
    write_log(tmp_path, "spec/command/tt", "ran\n")
    assert cputime.main([str(tmp_path)]) == 0
    rows = printed_rows(capsys.readouterr().out)
    assert rows["spec/calibration/tt"] == ["0.008", "1125", "0", "2248"]
    assert rows["spec/calibration/ss_cold"] == ["2.500", "3000", "7", "9000"]
    assert rows["spec/quiescent/tt"] == ["1.250", "not read", "not read", "not read"]
    assert rows["spec/command/tt"] == ["not read"] * 4
    assert rows["total over the runs read"] == ["3.758", "4125", "7", "11248"]
    assert rows["runs not read"] == ["1", "2", "2", "2"]


def test_run_cost_with_an_unparsed_number_is_not_read(tmp_path):
    write_log(tmp_path, "bad", RUSAGE.replace("Accepted timepoints = 1125", "Accepted timepoints = 11x5"))
    cost = cputime.run_cost(tmp_path / "bad" / "run.log")
    assert cost["accepted"] is None
    assert cost["rejected"] == 0


def test_run_cost_with_no_logs_fails(tmp_path):
    assert cputime.main([str(tmp_path)]) == 1
