import numpy as np
import pytest

from essfot import post, trim_search
from essfot.waveform import MeasurementError, read_wrdata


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
    bound_wave(path)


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
    bound_wave(path)


def test_regulation_known_answer(tmp_path, capsys):
    regulation_wave(tmp_path)
    assert post.main(["regulation", "--folder", str(tmp_path)]) == 0
    printed = figures(capsys)
    # the last whole cycle runs from 25 to 35 us: three spikes of 0.1 V * 1 ns add 30 uV to the mean
    assert printed["vout_mean"] == pytest.approx(3.00003, abs=2e-6)
    assert printed["vcap_swing_mv"] == pytest.approx(8.0, abs=0.01)
    # trips at 0 and 3 us into the cycle: 4 mV * sin(0.6 pi) apart, with the peak before the upper one
    assert printed["vcap_trip_band_mv"] == pytest.approx(4 * np.sin(0.6 * np.pi), abs=0.01)
    assert printed["vcap_over_trip_mv"] == pytest.approx(0.0, abs=0.01)
    assert printed["vcap_under_trip_mv"] == pytest.approx(0.0, abs=0.01)
    assert printed["lx_peak_v"] == pytest.approx(3.4, abs=1e-6)
    assert printed["pulses"] == 9
    assert printed["bound_pulses"] == 0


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


# PULSES ENDED ON THE BOUND

def bound_wave(path, trips=(), bumps=(), chatter=False, columns=None):
    # 40 us at 2.2 V: the decision latches high for 2 us at each trip, and rises to 0.5 V and falls
    # back at each bump, as it does when a ramp end comes near the trip
    time = np.arange(0, 40e-6, 5e-9)
    limit = np.zeros_like(time)
    for trip in trips:
        limit[(time >= trip) & (time < trip + 2e-6)] = 2.2
        if chatter:
            # noise on the slow edge crosses half of VIN three times
            start = np.searchsorted(time, trip)
            limit[start - 4:start] = [1.0, 1.2, 1.0, 1.2]
    for bump in bumps:
        limit = np.maximum(limit, 0.5 * np.exp(-(((time - bump) / 50e-9) ** 2)))
    names = columns or post.BOUND
    table = {"v(xessfot.xlimit.limit)": limit, "v(vin)": np.full_like(time, 2.2)}
    write_wave(path / "bound.dat", names, np.column_stack([time] + [table[name] for name in names]))


@pytest.mark.parametrize("trips, bumps, count", [
    ((), (), 0),
    ((), (10e-6, 20e-6), 0),
    ((5e-6,), (), 1),
    ((5e-6, 25e-6), (15e-6,), 2),
    ((5e-6, 10e-6, 15e-6, 30e-6), (), 4),
])
def test_bound_pulses_known_answer(tmp_path, capsys, trips, bumps, count):
    bound_wave(tmp_path, trips, bumps)
    post.bound_figures(tmp_path / "bound.dat")
    assert figures(capsys)["bound_pulses"] == count


def test_bound_pulse_with_a_chattering_edge_counts_once(tmp_path, capsys):
    bound_wave(tmp_path, (5e-6, 25e-6), chatter=True)
    post.bound_figures(tmp_path / "bound.dat")
    assert figures(capsys)["bound_pulses"] == 2


def test_bound_pulses_follow_a_rising_vin(tmp_path, capsys):
    # VIN rises from 0 to 2.2 V over 40 us; the decision drifts to 0.6 V with VIN at 0.7 V, which is
    # no pulse, and a trip at 1.3 V reaches 0.73 V, above half of VIN there but below half of 2.2 V
    time = np.arange(0, 60e-6, 5e-9)
    vin = np.interp(time, [0, 40e-6, 60e-6], [0, 2.2, 2.2])
    limit = np.where((time > 12e-6) & (time < 13e-6), 0.6, 0.0)
    limit[(time > 23.6e-6) & (time < 23.7e-6)] = 0.73
    write_wave(tmp_path / "bound.dat", post.BOUND, np.column_stack([time, limit, vin]))
    post.bound_figures(tmp_path / "bound.dat")
    assert figures(capsys)["bound_pulses"] == 1


def test_bound_pulse_reaches_the_regulation_figures(tmp_path, capsys):
    regulation_wave(tmp_path)
    bound_wave(tmp_path, (18e-6,))
    assert post.main(["regulation", "--folder", str(tmp_path)]) == 0
    assert figures(capsys)["bound_pulses"] == 1


@pytest.mark.parametrize("damage", ["missing file", "missing column", "garbled"])
def test_bound_broken_record_fails(tmp_path, damage):
    regulation_wave(tmp_path)
    if damage == "missing file":
        (tmp_path / "bound.dat").unlink()
    elif damage == "missing column":
        bound_wave(tmp_path, columns=["v(vin)"])
    else:
        garble(tmp_path / "bound.dat")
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


# ENABLE BEFORE THE INPUT

def vin_after_en_wave(path, early_gate=0.0, vin_before_en=False):
    # EN at 1 us, VIN ramps from 2 to 12 us to 2.2 V, bias_ok at 8 us, CAL_DONE at 10 us with code 14;
    # bursts of three 500 ns pulses from 15 us every 10 us, the capacitor climbs from 2.88 V into
    # the band over 15 to 16 us, and a gate glitch of early_gate at 5 us
    starts = [15e-6 + 10e-6 * cycle + 1e-6 * pulse for cycle in range(3) for pulse in range(3)]
    edges = np.concatenate([[start, start + 500e-9] for start in starts])
    time = np.unique(np.concatenate([np.arange(0, 45e-6, 20e-9), edges - 1e-9, edges, edges + 1e-9]))
    vin = np.interp(time, [0, 2e-6, 12e-6, 45e-6], [0, 0, 2.2, 2.2])
    if vin_before_en:
        vin = np.full_like(time, 2.2)
    gate = np.where(np.abs(time - 5e-6) < 50e-9, early_gate, 0.0)
    inductor = np.zeros_like(time)
    for start in starts:
        on = (time >= start) & (time <= start + 500e-9)
        gate[on] = 2.2
        inductor[on] = 60e-3 * (time[on] - start) / 500e-9
    lx = np.where(gate > 1.1, 0.05, vin)
    phase = np.mod(time - 15e-6, 10e-6)
    fb_low = np.where((time >= 15e-6) & (phase < 3e-6), 2.2, 0.0)
    cap = np.interp(time, [0, 15e-6, 16e-6, 45e-6], [2.88, 2.88, 3.0, 3.0])
    logic = [step(time, at, 0, 1.2) for at in (10e-6, 1e-6)]
    code = [np.full_like(time, 1.2 * bit) for bit in (0, 1, 1, 1, 0)]
    table = [time, cap, cap, lx, gate, fb_low, inductor] + logic + [vin, vin, step(time, 8e-6, 0, 1.2)] + code
    write_wave(path / "vin_after_en.dat", post.VIN_AFTER_EN, np.column_stack(table))
    bound_wave(path)


def test_vin_after_en_known_answer(tmp_path, capsys):
    vin_after_en_wave(tmp_path)
    assert post.main(["vin_after_en", "--folder", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["t_bias_ok_us"] == pytest.approx(7.0, abs=0.02)
    # 2.2 V * (8 - 2) / (12 - 2)
    assert printed["vin_at_bias_ok_v"] == pytest.approx(1.32, abs=0.01)
    assert printed["gate_before_ok_max_v"] == pytest.approx(0.0, abs=1e-6)
    assert printed["t_cal_us"] == pytest.approx(9.0, abs=0.02)
    assert printed["code"] == 14
    assert printed["first_pulse_after_cal_us"] == pytest.approx(5.0, abs=0.01)
    assert printed["ton_ns"] == pytest.approx(500.0, abs=1)
    # the capacitor crosses 2.91 V a quarter of the way up its 2.88 to 3.0 V climb
    assert printed["t_band_us"] == pytest.approx(14.25, abs=0.02)
    assert printed["pulses"] == 9
    assert printed["bound_pulses"] == 0


def test_vin_after_en_gate_before_bias_ok(tmp_path, capsys):
    vin_after_en_wave(tmp_path, early_gate=0.7)
    post.main(["vin_after_en", "--folder", str(tmp_path)])
    assert figures(capsys)["gate_before_ok_max_v"] == pytest.approx(0.7, abs=1e-6)


def test_vin_after_en_with_vin_up_before_enable_fails(tmp_path):
    vin_after_en_wave(tmp_path, vin_before_en=True)
    assert post.main(["vin_after_en", "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_vin_after_en_broken_file_fails(tmp_path, damage):
    vin_after_en_wave(tmp_path)
    if damage == "missing":
        (tmp_path / "vin_after_en.dat").unlink()
    else:
        garble(tmp_path / "vin_after_en.dat")
    assert post.main(["vin_after_en", "--folder", str(tmp_path)]) == 1


# RESTART FROM VIN LESS A DIODE DROP

def restart_wave(path, timeouts=3, end_in_band=True):
    # EN at 1 us with the capacitor at 2.30 V; a pulse at 18 us and one after each detector
    # timeout, 30 us apart, each starting from the 5 mA that the diode still carries, then the
    # capacitor climbs from 2.60 V into the band and the record ends at 2.93 V
    starts = 18e-6 + 30e-6 * np.arange(timeouts + 1)
    stop = starts[-1] + 20e-6
    time = np.unique(np.concatenate([np.arange(0, stop, 20e-9), starts - 1e-9, starts, starts + 1e-9]))
    gate = np.zeros_like(time)
    inductor = np.full_like(time, 5e-3)
    timeout = np.zeros_like(time)
    for start in starts:
        on = (time >= start) & (time <= start + 500e-9)
        gate[on] = 2.6
        inductor[on] = 5e-3 + 59e-3 * (time[on] - start) / 500e-9
    for start in starts[1:]:
        timeout[(time >= start - 100e-9) & (time < start)] = 2.6
    lx = np.where(gate > 1.3, 0.05, 2.6)
    lx[np.argmin(np.abs(time - starts[0] - 501e-9))] = 3.3
    climb = starts[-1] + 1e-6
    cap = np.interp(time, [0, climb, stop], [2.30, 2.60, 2.93 if end_in_band else 2.90])
    ones = np.ones_like(time)
    table = [time, cap, cap, lx, gate, 2.6 * ones, inductor, step(time, 16e-6, 0, 1.2), step(time, 1e-6, 0, 1.2),
             2.6 * ones, timeout]
    write_wave(path / "restart.dat", post.RESTART, np.column_stack(table))
    bound_wave(path)
    return climb, stop


def test_restart_known_answer(tmp_path, capsys):
    climb, stop = restart_wave(tmp_path)
    assert post.main(["restart", "--folder", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["vcap_at_en_v"] == pytest.approx(2.3 + 0.3 * 1e-6 / climb, abs=1e-4)
    assert printed["timeouts"] == 3
    assert printed["pulses"] == 4
    assert printed["il_turn_on_max_ma"] == pytest.approx(5.0, abs=0.1)
    assert printed["il_peak_ma"] == pytest.approx(64.0, abs=0.1)
    assert printed["lx_peak_v"] == pytest.approx(3.3, abs=1e-6)
    entry = climb + (stop - climb) * (2.91 - 2.60) / (2.93 - 2.60)
    assert printed["t_band_us"] == pytest.approx(1e6 * (entry - 1e-6), abs=0.05)
    assert printed["bound_pulses"] == 0


def test_restart_outside_the_band_at_the_end_fails(tmp_path):
    restart_wave(tmp_path, end_in_band=False)
    assert post.main(["restart", "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_restart_broken_file_fails(tmp_path, damage):
    restart_wave(tmp_path)
    if damage == "missing":
        (tmp_path / "restart.dat").unlink()
    else:
        garble(tmp_path / "restart.dat")
    assert post.main(["restart", "--folder", str(tmp_path)]) == 1


def test_regulation_trip_overrun_known_answer(tmp_path, capsys):
    # the capacitor rises 3 mV past the upper trip and falls 2 mV past the lower one
    regulation_wave(tmp_path)
    wave = read_wrdata(tmp_path / "regulation.dat", post.CONVERTER)
    time = wave["time"]
    phase = np.mod(time - 15e-6, 10e-6)
    cap = np.where(phase < 3e-6, 2.990 + 0.010 * phase / 3e-6, 3.000)
    cap = np.where((phase >= 3e-6) & (phase < 4e-6), 3.000 + 0.003 * (phase - 3e-6) / 1e-6, cap)
    cap = np.where(phase >= 4e-6, 3.003 - 0.013 * (phase - 4e-6) / 6e-6, cap)
    cap = np.where((phase < 0.5e-6) & (time >= 15e-6), 2.990 - 0.002 * np.sin(np.pi * phase / 0.5e-6), cap)
    wave["v(cout_top)"] = cap
    names = post.CONVERTER
    write_wave(tmp_path / "regulation.dat", names, np.column_stack([time] + [wave[name] for name in names]))
    assert post.main(["regulation", "--folder", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["vcap_trip_band_mv"] == pytest.approx(10.0, abs=0.05)
    assert printed["vcap_over_trip_mv"] == pytest.approx(3.0, abs=0.05)
    assert printed["vcap_under_trip_mv"] == pytest.approx(2.0, abs=0.05)
