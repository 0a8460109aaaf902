import numpy as np
import pytest

from essfot import post, trim_search
from essfot.waveform import MeasurementError


def write_wave(path, columns, table):
    lines = [" ".join(["time"] + columns)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def step(time, at, low, high):
    return np.where(time >= at, high, low)


# QUIESCENT

def quiescent_wave(path, vin_current=3e-6, vout_current=1e-6, clock_stop=20.07e-6, switch_on=None):
    # enable at 1 us, CAL_DONE at 20 us, 8 MHz clock until clock_stop, 0.2 uA of ripple on each pin
    time = np.arange(0, 60e-6, 10e-9)
    clock = np.where((time > 1e-6) & (time < clock_stop) & (np.mod(time, 125e-9) < 62.5e-9), 1.2, 0.0)
    lx = np.full_like(time, 3.05)
    if switch_on is not None:
        lx[(time > switch_on) & (time < switch_on + 500e-9)] = 0.05
    ripple = 0.2e-6 * np.sin(2 * np.pi * time / 1e-6)
    write_wave(path / "quiescent.dat", post.QUIESCENT,
               np.column_stack([time, step(time, 20e-6, 0, 1.2), step(time, 1e-6, 0, 1.2), clock, lx,
                                vin_current + ripple, vout_current + ripple]))


def test_quiescent_known_answer(tmp_path, capsys):
    quiescent_wave(tmp_path)
    assert post.main(["quiescent", "--folder", str(tmp_path)]) == 0
    printed = figures(capsys)
    # the window is 20 us, twenty whole periods of the ripple
    assert printed["iq_ua"] == pytest.approx(4.0, abs=1e-3)
    assert printed["iq_vin_ua"] == pytest.approx(3.0, abs=1e-3)
    assert printed["iq_vout_ua"] == pytest.approx(1.0, abs=1e-3)
    assert printed["t_cal_us"] == pytest.approx(19.0, abs=0.02)


@pytest.mark.parametrize("vin_current, vout_current", [(3e-6, -1e-6), (-3e-6, 1e-6)])
def test_quiescent_reversed_probe_fails(tmp_path, vin_current, vout_current):
    quiescent_wave(tmp_path, vin_current, vout_current)
    assert post.main(["quiescent", "--folder", str(tmp_path)]) == 1


def test_quiescent_with_the_clock_running_fails(tmp_path):
    quiescent_wave(tmp_path, clock_stop=40e-6)
    assert post.main(["quiescent", "--folder", str(tmp_path)]) == 1


def test_quiescent_with_a_pulse_in_the_window_fails(tmp_path):
    quiescent_wave(tmp_path, switch_on=35e-6)
    assert post.main(["quiescent", "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_quiescent_broken_file_fails(tmp_path, damage):
    if damage == "garbled":
        quiescent_wave(tmp_path)
        garble(tmp_path / "quiescent.dat")
    assert post.main(["quiescent", "--folder", str(tmp_path)]) == 1


# REGULATION

def regulation_wave(path, turn_on_currents=(0.3e-3,), name="regulation.dat", columns=None, cycles=3):
    # enable at 1 us, CAL_DONE at 10 us, then a 10 us cycle from 15 us: a 3 us burst of three 500 ns
    # pulses, 1 us apart, whose inductor current climbs from its turn-on value to 60 mA; the capacitor
    # carries a +-4 mV sine of the cycle about 3.0 V and the pin a 100 mV, 2 ns spike at each turn-off
    starts = [15e-6 + 10e-6 * cycle + 1e-6 * pulse for cycle in range(cycles) for pulse in range(3)]
    edges = np.concatenate([[start, start + 500e-9] for start in starts])
    time = np.unique(np.concatenate([np.arange(0, 15e-6 + 10e-6 * cycles, 20e-9), edges - 1e-9, edges,
                                     edges + 1e-9, edges + 2e-9]))
    gate = np.zeros_like(time)
    inductor = np.zeros_like(time)
    spike = np.zeros_like(time)
    for index, start in enumerate(starts):
        on = (time >= start) & (time <= start + 500e-9)
        gate[on] = 2.2
        current = turn_on_currents[index % len(turn_on_currents)]
        inductor[on] = current + (60e-3 - current) * (time[on] - start) / 500e-9
        inductor[(time >= start - 1e-9) & (time < start)] = current
        spike = np.maximum(spike, np.interp(time, start + np.array([500e-9, 501e-9, 502e-9]), [0, 0.1, 0],
                                            left=0, right=0))
    phase = np.mod(time - 15e-6, 10e-6)
    fb_low = np.where((time >= 15e-6) & (phase < 3e-6), 2.2, 0.0)
    cap = 3.0 + 0.004 * np.sin(2 * np.pi * phase / 10e-6)
    lx = np.where(gate > 1.1, 0.05, 3.2)
    lx[np.argmin(np.abs(time - 22e-6))] = 3.4
    vin = np.full_like(time, 2.2)
    table = [time, cap + spike, cap, lx, gate, fb_low, inductor, step(time, 10e-6, 0, 1.2),
             step(time, 1e-6, 0, 1.2), vin]
    names = post.CONVERTER
    if columns == "power":
        ones = np.ones_like(time)
        table += [-1e-3 * ones, -1e-6 * ones, 1.2 * ones, 1e-3 * ones]
        names = post.POWER
    write_wave(path / name, names, np.column_stack(table))


def test_regulation_known_answer(tmp_path, capsys):
    regulation_wave(tmp_path)
    assert post.main(["regulation", "--folder", str(tmp_path)]) == 0
    printed = figures(capsys)
    # the last whole cycle runs from 25 to 35 us: three spikes of 0.1 V * 1 ns add 30 uV to the mean
    assert printed["vout_mean"] == pytest.approx(3.00003, abs=2e-6)
    assert printed["vcap_swing_mv"] == pytest.approx(8.0, abs=0.01)
    assert printed["lx_peak_v"] == pytest.approx(3.4, abs=1e-6)
    assert printed["pulses"] == 9


def test_regulation_current_read_at_turn_on_not_turn_off(tmp_path, capsys):
    # at turn-off the current is 60 mA
    regulation_wave(tmp_path)
    post.main(["regulation", "--folder", str(tmp_path)])
    assert figures(capsys)["il_turn_on_max_ma"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("currents", [(0.3e-3, -0.8e-3, 0.1e-3), (-0.8e-3, 0.3e-3, 0.1e-3), (0.1e-3, 0.3e-3, -0.8e-3)])
def test_regulation_worst_turn_on_current_in_any_order(tmp_path, capsys, currents):
    regulation_wave(tmp_path, currents)
    post.main(["regulation", "--folder", str(tmp_path)])
    assert figures(capsys)["il_turn_on_max_ma"] == pytest.approx(0.8, abs=0.01)


def test_regulation_without_a_whole_cycle_fails(tmp_path):
    regulation_wave(tmp_path, cycles=1)
    assert post.main(["regulation", "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_regulation_broken_file_fails(tmp_path, damage):
    if damage == "garbled":
        regulation_wave(tmp_path)
        garble(tmp_path / "regulation.dat")
    assert post.main(["regulation", "--folder", str(tmp_path)]) == 1


# ON-TIME AT LX IN TRIM MODE

def trim_wave(path, widths, bench="regulation"):
    # one turn-on every 2 us from 5 us, LX low for each width; the record ends 100 ns into one more
    # turn-on, as the run-end counter stops the run at the start of a burst
    starts = 5e-6 + 2e-6 * np.arange(len(widths) + 1)
    edges = np.concatenate([starts, starts[:-1] + np.array(widths) * 1e-9])
    time = np.unique(np.concatenate([np.arange(0, starts[-1] + 100e-9, 20e-9), edges - 1e-9, edges, edges + 1e-9]))
    gate = np.zeros_like(time)
    lx = np.full_like(time, 3.2)
    for start, width in zip(starts, list(widths) + [None]):
        gate[time >= start] = 2.2
        gate[time >= start + 600e-9] = 0.0
        stop = start + width * 1e-9 if width else time[-1] + 1
        lx[(time >= start) & (time <= stop)] = 0.05
    ones = np.ones_like(time)
    table = [time, 3.0 * ones, 3.0 * ones, lx, gate, 2.2 * ones, 1e-4 * ones, step(time, 1e-6, 0, 1.2),
             step(time, 1e-6, 0, 1.2), 2.2 * ones]
    names = post.CONVERTER
    if bench == "efficiency":
        table += [-1e-3 * ones, -1e-6 * ones, 1.2 * ones, 1e-3 * ones]
        names = post.POWER
    write_wave(path / f"{bench}.dat", names, np.column_stack(table))


@pytest.mark.parametrize("bench", ["regulation", "efficiency"])
def test_on_time_known_answer(tmp_path, bench):
    # the gaps between the pulses are 1500 ns: reading LX's high widths would give those
    trim_wave(tmp_path, [500.0] * 5, bench)
    assert trim_search.on_time_ns(tmp_path, bench) == pytest.approx(500.0, abs=1)


@pytest.mark.parametrize("widths, worst", [
    ([501.0, 530.0, 499.0, 500.0], 530.0),
    ([500.0, 499.0, 530.0, 501.0], 530.0),
    ([500.0, 470.0, 501.0, 499.0], 470.0),
    ([499.0, 501.0, 500.0, 470.0], 470.0),
    ([520.0, 470.0, 500.0], 470.0),
    ([470.0, 520.0, 500.0], 470.0),
])
def test_on_time_worst_width_in_any_order(tmp_path, widths, worst):
    trim_wave(tmp_path, widths)
    assert trim_search.on_time_ns(tmp_path, "regulation") == pytest.approx(worst, abs=1)


def test_on_time_with_too_few_pulses_fails(tmp_path):
    trim_wave(tmp_path, [500.0, 500.0])
    with pytest.raises(MeasurementError):
        trim_search.on_time_ns(tmp_path, "regulation")


@pytest.mark.parametrize("damage", ["missing", "garbled", "wrong columns"])
def test_on_time_broken_file_fails(tmp_path, damage):
    if damage == "garbled":
        trim_wave(tmp_path, [500.0] * 5)
        garble(tmp_path / "regulation.dat")
    elif damage == "wrong columns":
        trim_wave(tmp_path, [500.0] * 5, "efficiency")
        (tmp_path / "efficiency.dat").rename(tmp_path / "regulation.dat")
    with pytest.raises(MeasurementError):
        trim_search.on_time_ns(tmp_path, "regulation")
