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


def timer_wave(done_delay):
    time = np.arange(0.0, trim_search.STOP + 1e-9, 1e-9)
    second = trim_search.RAMP_START + trim_search.SLOT
    run = np.zeros_like(time)
    done = np.zeros_like(time)
    for start in (trim_search.RAMP_START, second):
        run[(time >= start) & (time < start + trim_search.RAMP_WINDOW)] = 2.2
        if done_delay is not None:
            done[(time >= start + done_delay) & (time < start + trim_search.RAMP_WINDOW)] = 1.2
    return {"time": time, "v(vin)": np.full_like(time, 2.2), "v(vddl)": np.full_like(time, 1.2),
            "v(bias_ok)": np.where(time > 2e-6, 2.2, 0.0), "v(ramp_run)": run, "v(ramp_done_l)": done}


def test_measured_ramp_is_the_second():
    assert trim_search.measured_ramp(timer_wave(500e-9)) == pytest.approx(500e-9, abs=1e-9)


def test_ramp_without_ramp_done_raises():
    with pytest.raises(MeasurementError):
        trim_search.measured_ramp(timer_wave(None))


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
