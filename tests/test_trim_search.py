import math
import pathlib

import numpy as np
import pytest

from essfot import trim_search
from essfot.waveform import MeasurementError, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"


def inverse_ramp(scale):
    return lambda code: 500.0 * scale / (44 + code)


# BINARY SEARCH

def test_search_known_answer():
    code, trials = trim_search.binary_search(inverse_ramp(57.5))
    assert code == 14
    assert trials == [15, 7, 11, 13, 14]


def test_ramp_of_exactly_500_ns_counts_as_long():
    ramp = inverse_ramp(58.0)
    assert ramp(14) == 500.0
    code, _ = trim_search.binary_search(ramp)
    assert code == 15


@pytest.mark.parametrize("ramp_ns, code, trials", [(600.0, 31, [15, 23, 27, 29, 30]), (400.0, 0, [15, 7, 3, 1, 0])])
def test_search_ends_of_the_range(ramp_ns, code, trials):
    assert trim_search.binary_search(lambda trial: ramp_ns) == (code, trials)


def test_code_bits_most_significant_first():
    assert list(trim_search.code_bits(22).items()) == [(4, 1), (3, 0), (2, 1), (1, 1), (0, 0)]


# NGSPICE RESULTS

def test_finished_log_passes():
    trim_search.check_log(CASES / "trim_timer.log")


@pytest.mark.parametrize("name", ["trim_timestep.log", "trim_unfinished.log", "missing.log"])
def test_failed_log_raises(name):
    with pytest.raises(trim_search.SimulationError):
        trim_search.check_log(CASES / name)


def test_garbled_timer_data_raises():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "trim_garbled.dat", trim_search.TIMER)


def timer_wave(done_delays, path_delay=5e-9, step=0.1e-9):
    """The timer deck's slots, with ramp_run rising path_delay after each start edge and ramp_done
    at the logic rising at the given delay from the edge, or never for None."""
    fine = trim_search.RAMP_START - 1e-6
    time = np.concatenate([np.arange(0.0, fine, 10e-9), np.arange(fine, trim_search.STOP + 1e-9, step)])
    run = np.zeros_like(time)
    done = np.zeros_like(time)
    for slot, delay in enumerate(done_delays):
        edge = trim_search.RAMP_START + slot * trim_search.SLOT
        cut = edge + trim_search.RAMP_WINDOW + path_delay
        run[(time >= edge + path_delay) & (time < cut)] = 2.2
        if delay is not None:
            done[(time >= edge + delay) & (time < cut + 20e-9)] = 1.2
    return {"time": time, "v(vin)": np.full_like(time, 2.2), "v(vddl)": np.full_like(time, 1.2),
            "v(bias_ok)": np.where(time > 2e-6, 2.2, 0.0), "v(ramp_run)": run, "v(ramp_done_l)": done}


def test_measured_ramps_are_the_later_slots_from_their_edges():
    ramps = trim_search.measured_ramps(timer_wave([300e-9, 497e-9, 499.5e-9]))
    assert ramps == pytest.approx([497e-9, 499.5e-9], abs=0.1e-9)


def test_ramp_without_ramp_done_outlasts_its_slot():
    ramps = trim_search.measured_ramps(timer_wave([490e-9, 495e-9, None]))
    assert ramps[0] == pytest.approx(495e-9, abs=0.1e-9)
    assert ramps[1] == math.inf
    assert trim_search.edge_count(1e9 * ramps[1]) == 4


def test_ramp_done_after_the_slot_end_is_not_its_end():
    ramps = trim_search.measured_ramps(timer_wave([490e-9, 490e-9, 503e-9], path_delay=2e-9))
    assert ramps[1] == math.inf


def test_measured_ramps_count_by_their_side_of_the_edge():
    ramps = trim_search.measured_ramps(timer_wave([300e-9, 499.0e-9, 501.0e-9]))
    assert [trim_search.edge_count(1e9 * ramp) for ramp in ramps] == [3, 4]


def test_inverted_ramp_done_raises():
    wave = timer_wave([490e-9, 495e-9, 495e-9])
    wave["v(ramp_done_l)"] = 1.2 - wave["v(ramp_done_l)"]
    with pytest.raises(MeasurementError):
        trim_search.measured_ramps(wave)


def test_inverted_ramp_run_raises():
    wave = timer_wave([490e-9, 495e-9, 495e-9])
    wave["v(ramp_run)"] = 2.2 - wave["v(ramp_run)"]
    with pytest.raises(MeasurementError):
        trim_search.measured_ramps(wave)


def test_ramp_done_before_the_ramp_starts_raises():
    wave = timer_wave([490e-9, 495e-9, 495e-9])
    edge = trim_search.RAMP_START + 2 * trim_search.SLOT
    wave["v(ramp_done_l)"][(wave["time"] > edge - 50e-9) & (wave["time"] < edge + 30e-9)] = 1.2
    with pytest.raises(MeasurementError):
        trim_search.measured_ramps(wave)


def test_record_that_ends_early_raises():
    wave = timer_wave([490e-9, 495e-9, 495e-9])
    keep = wave["time"] < trim_search.STOP - 100e-9
    with pytest.raises(MeasurementError):
        trim_search.measured_ramps({name: values[keep] for name, values in wave.items()})


def test_missing_timer_data_raises(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "timer.dat", trim_search.TIMER)


def test_ramp_run_that_never_rises_raises():
    wave = timer_wave([490e-9, 495e-9, 495e-9])
    wave["v(ramp_run)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError):
        trim_search.measured_ramps(wave)


def test_unsettled_bias_raises():
    wave = timer_wave([490e-9, 495e-9, 495e-9])
    wave["v(bias_ok)"] = np.where(wave["time"] > trim_search.RAMP_START - 5e-6, 2.2, 0.0)
    with pytest.raises(MeasurementError):
        trim_search.measured_ramps(wave)


# CALIBRATOR DECISION

@pytest.mark.parametrize("ramp_ns, count", [(124.99, 0), (125.0, 1), (374.9, 2), (375.0, 3), (499.99, 3),
                                             (500.0, 4), (620.0, 4), (math.inf, 4)])
def test_edge_count_of_one_ramp(ramp_ns, count):
    assert trim_search.edge_count(ramp_ns) == count


@pytest.mark.parametrize("ramp_ns", [-1.0, math.nan])
def test_edge_count_refuses_a_garbled_ramp(ramp_ns):
    with pytest.raises(MeasurementError):
        trim_search.edge_count(ramp_ns)


@pytest.mark.parametrize("ramps, long", [([500.0, 500.0], True), ([499.9, 500.1], False), ([500.1, 499.9], False),
                                          ([math.inf, 500.0], True), ([math.inf, 499.0], False)])
def test_one_short_ramp_makes_the_trial_short(ramps, long):
    assert trim_search.trial_is_long(ramps) is long


def test_trial_without_ramps_raises():
    with pytest.raises(MeasurementError):
        trim_search.trial_is_long([])


def test_search_decides_on_the_logic_path():
    # A ramp of 499.4 ns from ramp_run at code 26 reads long once the command's 1.5 ns are
    # added, which moves the code from 26 to 27.
    timer_only = {26: 499.4, 27: 493.2}
    path_ns = 1.5

    def ramps(trial):
        return [timer_only.get(trial, 600.0 if trial < 26 else 480.0) + path_ns] * 2

    assert trim_search.binary_search(ramps) == (27, [15, 23, 27, 25, 26])
    assert trim_search.binary_search(lambda trial: timer_only.get(trial, 600.0 if trial < 26 else 480.0)) == (26, [15, 23, 27, 25, 26])


def test_command_source_follows_the_slots():
    text = trim_search.command_source()
    values = text[text.index("(") + 1:text.rindex(")")].split()
    times = [float(value.rstrip("n")) * 1e-9 for value in values[0::2]]
    levels = values[1::2]
    assert times == sorted(times)
    falls = [times[index] for index in range(1, len(times)) if levels[index] == "0" and levels[index - 1] != "0"]
    expected = [trim_search.RAMP_START + slot * trim_search.SLOT + trim_search.COMMAND_DELAY + trim_search.COMMAND_EDGE
                for slot in range(trim_search.SLOTS)]
    assert falls == pytest.approx(expected, abs=1e-12)


def test_search_stops_on_a_failed_run():
    def failed(code):
        raise trim_search.SimulationError("timestep too small")

    with pytest.raises(trim_search.SimulationError):
        trim_search.binary_search(failed)


# CONVERTER DECK

def test_converter_deck_in_trim_mode():
    deck = trim_search.converter_deck("regulation", CASES / "trim_header.spice", CASES / "cells.spice", 14)
    lines = deck.splitlines()
    assert lines[1] == f".include {CASES / 'trim_header.spice'}"
    assert ".param trim_en=1 trim4=0 trim3=1 trim2=1 trim1=1 trim0=0" in lines
    assert ".param t_first=25u" in lines
    assert lines[-4:] == [".param vdd=2.6", ".param vlogic=1.2", ".param iload=0.005", ".end"]
    assert "$ROOT" not in deck
    assert ".include benches/board.spice" not in deck
    assert ".subckt essfot VIN VSS PGND LX VOUT VREF VDDL EN CLK TRIM_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0" in lines


def test_startup_deck_in_trim_mode_keeps_its_run_end():
    deck = trim_search.converter_deck("startup", CASES / "trim_header.spice", CASES / "cells.spice", 27)
    lines = deck.splitlines()
    assert ".param trim_en=1 trim4=1 trim3=1 trim2=0 trim1=1 trim0=1" in lines
    assert ".param iload=1m ten=1u clk_phase=0 clk_cycles=1" in lines
    assert not any("t_first" in line for line in lines if line.startswith(".param"))
    assert "stop when v(run_done) > 0.5" in lines


def write_log(path, analysis, accepted, iterations):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"Total analysis time (seconds) = {analysis}\nAccepted timepoints = {accepted}\n"
                    f"Rejected timepoints = 3\nTransient iterations = {iterations}\n")
    return path


def test_print_cost_sums_the_runs(tmp_path, capsys):
    logs = [write_log(tmp_path / "a" / "run.log", 1.5, 100, 400), write_log(tmp_path / "b" / "run.log", 2.0, 50, 300)]
    trim_search.print_cost("trim_", logs)
    out = capsys.readouterr().out
    assert "trim_timepoints = 150" in out
    assert "trim_iterations = 700" in out
    assert "trim_elapsed_s = 3.5" in out


def test_print_cost_fails_on_a_log_without_counts(tmp_path):
    good = write_log(tmp_path / "a" / "run.log", 1.5, 100, 400)
    bad = tmp_path / "b" / "run.log"
    bad.parent.mkdir()
    bad.write_text("Total analysis time (seconds) = 2.0\n")
    with pytest.raises(trim_search.SimulationError):
        trim_search.print_cost("trim_", [good, bad])


def test_converter_deck_reads_the_logic_copy_in_its_folder():
    deck = trim_search.converter_deck("regulation", CASES / "trim_header.spice", CASES / "cells.spice", 14)
    assert f'sim_args=["./{trim_search.LOGIC_COPY}"]' in deck
    assert "essfot_cosim.vvp" not in deck
