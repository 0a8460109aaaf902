import argparse
import os
import pathlib
import sys

import numpy as np

from essfot import measure
from essfot.waveform import MeasurementError, read_wrdata

BAND = (2.91, 3.09)
CYCLES = 4
ON_TIME_PULSES = 8
TURN_ON_LEVEL = 0.5  # share of VIN on the switch gate

CONVERTER = ["v(voutb)", "v(lx)", "v(xessfot.gate)", "v(xessfot.fb_low)", "i(vil)", "v(cal_done)", "v(en)", "v(vinb)"]
POWER = CONVERTER + ["i(vstore)", "i(vddl_src)", "v(vddl)", "i(vload)"]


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
    edges = measure.crossings(wave["time"], wave["v(xessfot.gate)"], TURN_ON_LEVEL * vin, "rise")
    return measure.sample_at_edges(wave["time"], wave["i(vil)"], edges)


def regulation_figures(wave, after):
    time = wave["time"]
    vin = np.mean(wave["v(vinb)"])
    start, stop = measure.cycle_window(time, wave["v(xessfot.fb_low)"], 0.5 * vin, CYCLES, after)
    figure("vout_mean", measure.time_average(time, wave["v(voutb)"], start, stop))
    figure("lx_peak_v", np.max(wave["v(lx)"][time > after]))
    currents = turn_on_currents(wave)
    figure("il_turn_on_max_ma", 1e3 * abs(measure.worst_magnitude(currents)))
    figure("pulses", len(currents))
    return start, stop


def post_startup(folder):
    wave = read_wrdata(folder / "startup.dat", CONVERTER)
    time = wave["time"]
    t_en = enable_time(wave)
    entry = measure.band_entry(time, wave["v(voutb)"], *BAND, after=t_en)
    figure("t_band_us", 1e6 * (entry - t_en))
    figure("vout_max", np.max(wave["v(voutb)"][time >= t_en]))
    regulation_figures(wave, entry)
    cal_done = measure.first_rise(time, wave["v(cal_done)"], 0.5 * np.max(wave["v(cal_done)"]), t_en)
    figure("t_cal_us", 1e6 * (cal_done - t_en))


def post_regulation(folder):
    wave = read_wrdata(folder / "regulation.dat", CONVERTER)
    time = wave["time"]
    cal_done = measure.first_rise(time, wave["v(cal_done)"], 0.5 * np.max(wave["v(cal_done)"]), enable_time(wave))
    regulation_figures(wave, cal_done)


def post_efficiency(folder):
    wave = read_wrdata(folder / "efficiency.dat", POWER)
    time = wave["time"]
    cal_done = measure.first_rise(time, wave["v(cal_done)"], 0.5 * np.max(wave["v(cal_done)"]), enable_time(wave))
    start, stop = regulation_figures(wave, cal_done)
    input_power = -wave["v(vinb)"] * wave["i(vstore)"] - wave["v(vddl)"] * wave["i(vddl_src)"]
    output_power = wave["v(voutb)"] * wave["i(vload)"]
    figure("efficiency_pct", measure.efficiency_pct(time, input_power, output_power, start, stop))


def post_calibration(folder):
    bits = ["v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
    names = ["v(lx)", "v(vinb)", "v(cal_done)", "v(en)", "v(xessfot.ramp_run)"] + bits
    wave = read_wrdata(folder / "calibration.dat", names)
    time = wave["time"]
    vin = np.mean(wave["v(vinb)"])
    t_en = enable_time(wave)
    cal_done = measure.first_rise(time, wave["v(cal_done)"], 0.5 * np.max(wave["v(cal_done)"]), t_en)
    widths = measure.low_pulse_widths(time, wave["v(lx)"], 0.5 * vin, cal_done, ON_TIME_PULSES)
    figure("ton_ns", 1e9 * np.mean(widths))
    first_trial = measure.high_pulse_widths(time, wave["v(xessfot.ramp_run)"], 0.5 * vin, t_en, 16)
    figure("ton_uncal_ns", 1e9 * np.mean(first_trial))
    figure("t_cal_us", 1e6 * (cal_done - t_en))
    logic_high = np.max(wave["v(cal_done)"])
    code = sum(2 ** (4 - index) * int(wave[bit][-1] > 0.5 * logic_high) for index, bit in enumerate(bits))
    figure("code", code)


POSTS = {
    "startup": post_startup,
    "regulation": post_regulation,
    "efficiency": post_efficiency,
    "calibration": post_calibration,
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
