import argparse
import os
import pathlib
import sys

import numpy as np

from essfot import measure
from essfot.waveform import MeasurementError, read_wrdata

BAND = (2.91, 3.09)
STARTUP_CYCLES = 1
REGULATION_CYCLES = 1
EFFICIENCY_CYCLES = 4
OUTPUT_CAPACITANCE = 4.7e-6  # cout in benches/board.spice
ON_TIME_PULSES = 3
TURN_ON_LEVEL = 0.5  # share of VIN on the switch gate
TURN_ON_REARM = 0.1  # the Miller plateau can dip back through TURN_ON_LEVEL at turn-on

CONVERTER = ["v(voutb)", "v(cout_top)", "v(lx)", "v(xessfot.gate)", "v(xessfot.fb_low)", "i(vil)", "v(cal_done)",
             "v(en)", "v(vinb)"]
POWER = CONVERTER + ["i(vstore)", "i(vddl_src)", "v(vddl)", "i(vload)"]
EDGES = ["v(xessfot.ramp_run)", "v(xessfot.ramp_done)", "v(xessfot.zcd_en)", "v(xessfot.zcd_out)"]
BOUND = ["v(xessfot.xlimit.limit)", "v(vin)"]
BOUND_LEVEL = 0.5  # share of VIN
BOUND_REARM = 0.1
BOUND_MIN_VIN = 1.0


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def enable_time(wave):
    return measure.first_rise(wave["time"], wave["v(en)"], 0.5 * np.max(wave["v(en)"]))


def turn_on_currents(wave):
    vin = np.mean(wave["v(vinb)"])
    edges = measure.rearmed_rises(wave["time"], wave["v(xessfot.gate)"], TURN_ON_LEVEL * vin, TURN_ON_REARM * vin)
    return measure.sample_at_edges(wave["time"], wave["i(vil)"], edges)


def regulation_figures(wave, after, cycles, window=measure.cycle_window):
    time = wave["time"]
    vin = np.mean(wave["v(vinb)"])
    start, stop = window(time, wave["v(xessfot.fb_low)"], 0.5 * vin, cycles, after)
    figure("vout_mean", measure.time_average(time, wave["v(voutb)"], start, stop))
    # the hysteresis plus one pulse's step and the comparator's delay, on the capacitor itself
    window = (time >= start) & (time <= stop)
    figure("vcap_swing_mv", 1e3 * np.ptp(wave["v(cout_top)"][window]))
    trip_figures(wave, start, stop, vin)
    figure("lx_peak_v", np.max(wave["v(lx)"][time > after]))
    currents = turn_on_currents(wave)
    figure("il_turn_on_max_ma", 1e3 * abs(measure.worst_magnitude(currents)))
    figure("pulses", len(currents))
    return start, stop


def trip_figures(wave, start, stop, vin):
    """The capacitor at the feedback trips of the window, and how far it runs on past each.

    The swing of the capacitor is the hysteresis as the converter sees it, plus the rise after
    the upper trip from the pulse still under way, plus the fall after the lower trip until the
    first pulse of the burst delivers.
    """
    time = wave["time"]
    cap = wave["v(cout_top)"]
    request = wave["v(xessfot.fb_low)"]
    falls = measure.crossings(time, request, 0.5 * vin, "fall")
    rises = measure.crossings(time, request, 0.5 * vin, "rise")
    uppers = falls[(falls >= start) & (falls < stop)]
    lowers = rises[(rises >= start) & (rises <= stop)]
    if len(uppers) == 0 or len(lowers) == 0:
        raise MeasurementError("no upper or no lower feedback trip in the window")
    over = []
    for trip in uppers:
        later = rises[rises > trip]
        end = later[0] if len(later) else time[-1]
        after = (time >= trip) & (time <= end)
        over.append(np.max(cap[after]) - np.interp(trip, time, cap))
    under = []
    for trip in lowers:
        later = falls[falls > trip]
        end = later[0] if len(later) else time[-1]
        after = (time >= trip) & (time <= end)
        under.append(np.interp(trip, time, cap) - np.min(cap[after]))
    figure("vcap_trip_band_mv", 1e3 * (np.mean(np.interp(uppers, time, cap)) - np.mean(np.interp(lowers, time, cap))))
    figure("vcap_over_trip_mv", 1e3 * max(over))
    figure("vcap_under_trip_mv", 1e3 * max(under))


def post_startup(folder):
    wave = read_wrdata(folder / "startup.dat", CONVERTER)
    bound_figures(folder / "bound.dat")
    time = wave["time"]
    t_en = enable_time(wave)

    # Read the band on the capacitor node: the pin carries a spike of about 110 mV at each diode turn-on.
    entry = measure.band_entry(time, wave["v(cout_top)"], *BAND, after=t_en)
    figure("t_band_us", 1e6 * (entry - t_en))
    figure("vout_max", np.max(wave["v(voutb)"][time >= t_en]))
    figure("vcap_max", np.max(wave["v(cout_top)"][time >= t_en]))

    # The climb's own burst ends the first cycle, so the run need not reach a third burst.
    regulation_figures(wave, entry, STARTUP_CYCLES, measure.cycle_end_window)
    cal_done = measure.first_rise(time, wave["v(cal_done)"], 0.5 * np.max(wave["v(cal_done)"]), t_en)
    figure("t_cal_us", 1e6 * (cal_done - t_en))
    edge_figures(folder / "edges.dat", np.mean(wave["v(vinb)"]))


def edge_figures(path, vin):
    """One ramp_done rise a ramp and one zcd_out rise a detector phase, as the logic samples them."""
    wave = read_wrdata(path, EDGES)
    time = wave["time"]
    figure("ramp_done_rises_max", measure.most_rises_per_window(time, wave["v(xessfot.ramp_done)"], 0.5 * vin,
                                                                 wave["v(xessfot.ramp_run)"], 0.5 * vin))
    figure("zcd_out_rises_max", measure.most_rises_per_window(time, wave["v(xessfot.zcd_out)"], 0.5 * vin,
                                                               wave["v(xessfot.zcd_en)"], 0.5 * vin))


def bound_figures(path):
    """Pulses ended on the maximum on-time: rises of the bound's latched decision through half of VIN.

    Each converter post prints this first, so that the count stands even when a later measurement fails.
    """
    wave = read_wrdata(path, BOUND)
    vin = wave["v(vin)"]
    # The level follows VIN, which may still be rising. Below BOUND_MIN_VIN the bound's inputs are
    # not yet driven and its output drifts up with VIN (0.64 V at 0.70 V in the VIN-after-EN run).
    share = np.where(vin >= BOUND_MIN_VIN, wave["v(xessfot.xlimit.limit)"] / np.maximum(vin, BOUND_MIN_VIN), 0.0)
    rises = measure.rearmed_rises(wave["time"], share, BOUND_LEVEL, BOUND_REARM)
    figure("bound_pulses", len(rises))


def post_regulation(folder):
    wave = read_wrdata(folder / "regulation.dat", CONVERTER)
    bound_figures(folder / "bound.dat")
    time = wave["time"]
    cal_done = measure.first_rise(time, wave["v(cal_done)"], 0.5 * np.max(wave["v(cal_done)"]), enable_time(wave))
    regulation_figures(wave, cal_done, REGULATION_CYCLES)


def post_efficiency(folder):
    wave = read_wrdata(folder / "efficiency.dat", POWER)
    bound_figures(folder / "bound.dat")
    time = wave["time"]
    cal_done = measure.first_rise(time, wave["v(cal_done)"], 0.5 * np.max(wave["v(cal_done)"]), enable_time(wave))
    start, stop = regulation_figures(wave, cal_done, EFFICIENCY_CYCLES)
    input_power = -wave["v(vinb)"] * wave["i(vstore)"] - wave["v(vddl)"] * wave["i(vddl_src)"]
    output_power = wave["v(voutb)"] * wave["i(vload)"]

    # Count the energy the output capacitor gained as output: the cycle starts that bound the window
    # need not find it at the same voltage.
    efficiency = measure.efficiency_with_storage_pct(time, input_power, output_power, wave["v(cout_top)"],
                                                     OUTPUT_CAPACITANCE, start, stop)
    figure("efficiency_pct", efficiency)


CALIBRATION = ["v(lx)", "v(vinb)", "v(cal_done)", "v(en)", "v(clk)", "v(xessfot.ramp_run)",
               "v(xessfot.ramp_run_n)", "v(xessfot.sw_on_n)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)",
               "v(trim_en)"]
TARGET_NS = 500.0
UNCALIBRATED_PULSES = 2
COMMAND_TIE = 1e-9  # the first pulse's command falls in the logic event that raises CAL_DONE


def post_calibration(folder):
    wave = read_wrdata(folder / "calibration.dat", CALIBRATION)
    bound_figures(folder / "bound.dat")
    time = wave["time"]
    vin = np.mean(wave["v(vinb)"])
    logic_high = np.max(wave["v(cal_done)"])
    t_en = enable_time(wave)
    cal_done = measure.first_rise(time, wave["v(cal_done)"], 0.5 * logic_high, t_en)
    figure("t_cal_us", 1e6 * (cal_done - t_en))

    # clock and slots as the logic saw them
    events, rising = measure.sampled_events(time, wave["v(clk)"], 0.5 * logic_high, t_en, cal_done)
    later, _ = measure.sampled_events(time, wave["v(clk)"], 0.5 * logic_high, cal_done)
    if len(later) == 0:
        raise MeasurementError("the bench clock stopped before CAL_DONE")
    if len(events) < 16:
        raise MeasurementError(f"only {len(events)} clock edges before CAL_DONE")
    halves = 1e9 * np.diff(events)
    figure("clk_half_min_ns", np.min(halves))
    figure("clk_half_max_ns", np.max(halves))
    starts = measure.crossings(time, wave["v(xessfot.ramp_run_n)"], 0.5 * logic_high, "fall")
    starts = starts[(starts > t_en) & (starts < cal_done)]
    if len(starts) < 2:
        raise MeasurementError("fewer than two calibration ramps")
    slots = 1e9 * np.diff(starts)
    figure("slots", len(starts))
    figure("slot_min_ns", np.min(slots))
    figure("slot_max_ns", np.max(slots))

    # on-time at the switch node, every pulse after CAL_DONE
    widths = 1e9 * measure.low_pulse_widths(time, wave["v(lx)"], 0.5 * vin, cal_done, ON_TIME_PULSES)
    # The first command falls through the level at the very time that CAL_DONE rises through it, so
    # count commands from a little earlier: each command then pairs with its own pulse at LX.
    commands = 1e9 * measure.low_pulse_widths(time, wave["v(xessfot.sw_on_n)"], 0.5 * logic_high,
                                              cal_done - COMMAND_TIE, ON_TIME_PULSES)
    figure("ton_ns", measure.farthest_from(widths, TARGET_NS))
    figure("ton_min_ns", np.min(widths))
    figure("ton_max_ns", np.max(widths))
    figure("path_difference_ns", np.mean(widths - commands))

    # uncut pulses at the first trial's code, after TRIM_EN rose behind the third calibrated pulse
    trim = measure.first_rise(time, wave["v(trim_en)"], 0.5 * logic_high, cal_done)
    ends = measure.crossings(time, wave["v(lx)"], 0.5 * vin, "rise")
    if np.count_nonzero((ends > cal_done) & (ends < trim)) < ON_TIME_PULSES:
        raise MeasurementError("TRIM_EN rose before the calibrated pulses ended")
    uncalibrated = 1e9 * measure.low_pulse_widths(time, wave["v(lx)"], 0.5 * vin, trim, UNCALIBRATED_PULSES)
    figure("ton_uncal_ns", np.mean(uncalibrated))
    figure("ton_uncal_spread_ns", np.ptp(uncalibrated))

    # the calibrated code, read before TRIM_EN hands the pins to TRIM
    before = np.flatnonzero(time < trim)[-1]
    bits = ["v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
    code = sum(2 ** (4 - index) * int(wave[bit][before] > 0.5 * logic_high) for index, bit in enumerate(bits))
    figure("code", code)


VIN_AFTER_EN = CONVERTER + ["v(vin)", "v(xessfot.bias_ok_l)", "v(code4)", "v(code3)", "v(code2)", "v(code1)",
                             "v(code0)"]


def code_at_end(wave, logic_high):
    bits = ["v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
    return sum(2 ** (4 - index) * int(wave[bit][-1] > 0.5 * logic_high) for index, bit in enumerate(bits))


def post_vin_after_en(folder):
    wave = read_wrdata(folder / "vin_after_en.dat", VIN_AFTER_EN)
    bound_figures(folder / "bound.dat")
    time = wave["time"]
    vin = wave["v(vin)"][-1]
    logic_high = np.max(wave["v(en)"])
    t_en = enable_time(wave)
    if np.any(wave["v(vin)"][time <= t_en] > 0.1 * vin):
        raise MeasurementError("VIN was up before EN")

    # bias_ok as the logic sees it, and all that came before it
    bias_ok = measure.first_rise(time, wave["v(xessfot.bias_ok_l)"], 0.5 * logic_high, t_en)
    figure("t_bias_ok_us", 1e6 * (bias_ok - t_en))
    figure("vin_at_bias_ok_v", np.interp(bias_ok, time, wave["v(vin)"]))
    before = time < bias_ok
    figure("gate_before_ok_max_v", np.max(wave["v(xessfot.gate)"][before]))
    figure("il_before_ok_max_ma", 1e3 * np.max(np.abs(wave["i(vil)"][before])))

    cal_done = measure.first_rise(time, wave["v(cal_done)"], 0.5 * logic_high, bias_ok)
    figure("t_cal_us", 1e6 * (cal_done - t_en))
    figure("code", code_at_end(wave, logic_high))
    turn_ons = measure.rearmed_rises(time, wave["v(xessfot.gate)"], TURN_ON_LEVEL * vin, TURN_ON_REARM * vin)
    if len(turn_ons) == 0:
        raise MeasurementError("no pulse after bias_ok")
    figure("first_pulse_after_cal_us", 1e6 * (turn_ons[0] - cal_done))
    widths = 1e9 * measure.low_pulse_widths(time, wave["v(lx)"], 0.5 * vin, bias_ok, len(turn_ons))
    figure("ton_ns", measure.farthest_from(widths, TARGET_NS))

    entry = measure.band_entry(time, wave["v(cout_top)"], *BAND, after=cal_done)
    figure("t_band_us", 1e6 * (entry - t_en))
    figure("vout_max", np.max(wave["v(voutb)"][time >= t_en]))
    regulation_figures(wave, entry, STARTUP_CYCLES, measure.cycle_end_window)
    bound_figures(folder / "bound.dat")


RESTART = CONVERTER + ["v(xessfot.zcd_timeout)"]


def post_restart(folder):
    wave = read_wrdata(folder / "restart.dat", RESTART)
    bound_figures(folder / "bound.dat")
    time = wave["time"]
    vin = np.mean(wave["v(vinb)"])
    t_en = enable_time(wave)
    figure("vcap_at_en_v", np.interp(t_en, time, wave["v(cout_top)"]))

    # Waits ended by the detector's timeout, not by LX falling below VOUT
    timeouts = measure.crossings(time, wave["v(xessfot.zcd_timeout)"], 0.5 * vin, "rise")
    figure("timeouts", np.count_nonzero(timeouts > t_en))
    currents = turn_on_currents(wave)
    figure("pulses", len(currents))
    figure("il_turn_on_max_ma", 1e3 * abs(measure.worst_magnitude(currents)))
    figure("il_peak_ma", 1e3 * np.max(wave["i(vil)"][time > t_en]))
    figure("lx_peak_v", np.max(wave["v(lx)"][time > t_en]))
    figure("vcap_max", np.max(wave["v(cout_top)"][time > t_en]))

    # the band on the capacitor, as in the start-up bench
    entry = measure.band_entry(time, wave["v(cout_top)"], *BAND, after=t_en)
    figure("t_band_us", 1e6 * (entry - t_en))


QUIESCENT = ["v(cal_done)", "v(en)", "v(clk)", "v(lx)", "i(vsense_vin)", "i(vsense_vout)"]
CLOCK_STOP = 100e-9  # the board stops the clock about 70 ns after CAL_DONE
SETTLE = 10e-6
IDLE_WINDOW = 20e-6


def post_quiescent(folder):
    wave = read_wrdata(folder / "quiescent.dat", QUIESCENT)
    bound_figures(folder / "bound.dat")
    time = wave["time"]
    logic_high = np.max(wave["v(en)"])
    cal_done = measure.first_rise(time, wave["v(cal_done)"], 0.5 * logic_high, enable_time(wave))
    start = cal_done + CLOCK_STOP + SETTLE
    stop = start + IDLE_WINDOW
    idle = (time > start) & (time < stop)
    if np.any(wave["v(clk)"][idle] > 0.1 * logic_high):
        raise MeasurementError("the clock still runs in the idle window")
    if np.any(wave["v(lx)"][idle] < 0.5 * np.max(wave["v(lx)"][idle])):
        raise MeasurementError("the switch turned on in the idle window")
    # the pin currents flow into the macro, so they read positive
    supply = measure.time_average(time, wave["i(vsense_vin)"], start, stop)
    divider = measure.time_average(time, wave["i(vsense_vout)"], start, stop)
    # A reversed probe would lower the sum by twice its current instead of failing.
    for name, current in (("VIN", supply), ("VOUT", divider)):
        if current <= 0:
            raise MeasurementError(f"the {name} pin current reads {current:.3g} A, out of the macro")
    figure("iq_ua", 1e6 * (supply + divider))
    figure("iq_vin_ua", 1e6 * supply)
    figure("iq_vout_ua", 1e6 * divider)
    figure("t_cal_us", 1e6 * (cal_done - enable_time(wave)))


POSTS = {
    "startup": post_startup,
    "regulation": post_regulation,
    "efficiency": post_efficiency,
    "calibration": post_calibration,
    "quiescent": post_quiescent,
    "vin_after_en": post_vin_after_en,
    "restart": post_restart,
}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(args.folder) if args.folder else run_folder()
        POSTS[args.bench](folder)
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
