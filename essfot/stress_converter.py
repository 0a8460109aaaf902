import argparse
import concurrent.futures
import dataclasses
import pathlib
import sys

import numpy as np

from essfot import measure
from essfot.stress import MAX_JOBS, MODELS, ROOT, kit_root, simulate, spice_init
from essfot.waveform import MeasurementError, read_wrdata

DECK = ROOT / "benches" / "stress_converter.sp"
CELLS = ["bias", "iref", "timer", "feedback", "zcd", "driver", "power_nmos", "lsup", "lsdn", "damper"]
VLOGIC = 1.2
WAVES = ["v(voutb)", "v(lx)", "v(xessfot.fb_low)"]
BURST_GAP = 5e-6  # fb_low rises closer than this belong to one burst


@dataclasses.dataclass
class Case:
    vdd: float
    tmax_ns: float
    step_period_ns: float
    edge_period_ns: float
    folder: pathlib.Path


def header(case, args, kit):
    models = kit / "libs.tech" / "ngspice" / "models"
    bits = {f"trim{index}": (args.code >> index) & 1 for index in range(5)}
    params = {"vdd": case.vdd, "vlogic": VLOGIC, **bits, "iload": args.iload_ua * 1e-6,
              "tstop": args.stop_us * 1e-6, "tmax": case.tmax_ns * 1e-9,
              "step_period": case.step_period_ns * 1e-9, "step_period_edge": case.edge_period_ns * 1e-9}
    lines = [f"* converter stress at tt, {case.vdd} V, 27 C, tmax {case.tmax_ns} ns, step periods {case.step_period_ns} and {case.edge_period_ns} ns"]
    lines += [f".lib {models / name} {section}" for name, section in MODELS]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", ".option seed=1 method=gear", ".temp 27"]
    lines += [f".param {name}={value:.6g}" for name, value in params.items()]
    lines += [f".include {cell}.spice" for cell in CELLS]
    lines += [f".include {kit / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}"]
    return "\n".join(lines) + "\n"


def write_case(case, args, kit):
    case.folder.mkdir(parents=True, exist_ok=True)
    body = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines(keepends=True)
    (case.folder / "run.sp").write_text(body[0] + header(case, args, kit) + "".join(body[1:]))
    for cell in CELLS:
        (case.folder / f"{cell}.spice").write_text((ROOT / "ip" / f"{cell}.spice").read_text())
    (case.folder / "essfot.spice").write_text((ROOT / "ip" / "essfot.spice").read_text())
    # the board's step control is set from the header
    board = (ROOT / "benches" / "board.spice").read_text()
    board = board.replace(".param step_period=", "* from the header: step_period=")
    board = board.replace(".param step_period_edge=", "* from the header: step_period_edge=")
    (case.folder / "board.spice").write_text(board)
    (case.folder / ".spiceinit").write_text(spice_init(args, kit))


def evaluate(case, args):
    returncode, cpu_s = simulate(case)
    log = (case.folder / "run.log").read_text(errors="replace")
    try:
        wave = read_wrdata(case.folder / "stress.dat", WAVES)
    except MeasurementError as error:
        return case, True, 0.0, 0, 0, cpu_s, str(error)
    time = wave["time"]
    stopped = returncode != 0 or "timestep too small" in log.lower() or time[-1] < args.stop_us * 1e-6 * (1 - 1e-6)
    rises = measure.crossings(time, wave["v(xessfot.fb_low)"], 0.5 * case.vdd, "rise")
    bursts = int(np.sum(np.diff(rises, prepend=-1.0) > BURST_GAP))
    return case, stopped, time[-1] * 1e6, bursts, len(time), cpu_s, ""


def parse(argv):
    parser = argparse.ArgumentParser(description="Run the converter stress deck and count the runs that stop.")
    parser.add_argument("--out", required=True, help="run folder, under build/stress")
    parser.add_argument("--tmax", type=float, nargs="+", required=True, help="largest time step in ns")
    parser.add_argument("--step-period", type=float, default=120.0,
                        help="period of the board's ramp step control in ns; 1e9 leaves it idle")
    parser.add_argument("--edge-period", type=float, nargs="+", default=[4.0],
                        help="period of the board's edge step control in ns; 1e9 leaves it idle")
    parser.add_argument("--vdd", type=float, nargs="+", default=[1.8, 2.6])
    parser.add_argument("--code", type=int, default=13)
    parser.add_argument("--iload-ua", type=float, default=200.0)
    parser.add_argument("--stop-us", type=float, default=1300.0)
    parser.add_argument("--xtrtol", type=int, default=7)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    if args.code not in range(32):
        parser.error("the code is 0 to 31")
    return args


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    kit = kit_root()
    out = pathlib.Path(args.out)
    cases = [Case(vdd, tmax, args.step_period, period, out / f"vdd{vdd:g}_tmax{tmax:g}n_step{period:g}n")
             for tmax in args.tmax for period in args.edge_period for vdd in args.vdd]
    for case in cases:
        write_case(case, args, kit)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda case: evaluate(case, args), cases))

    report = [f"converter stress: code {args.code}, {args.iload_ua:g} uA, {args.stop_us:g} us, xtrtol {args.xtrtol}",
              f"{'case':36s} {'stop':>4s} {'end_us':>9s} {'bursts':>6s} {'points':>8s} {'cpu_s':>8s}"]
    for case, stopped, end_us, bursts, points, cpu_s, note in results:
        report.append(f"{case.folder.name:36s} {'STOP' if stopped else 'ok':>4s} {end_us:9.2f} {bursts:6d} "
                      f"{points:8d} {cpu_s:8.1f} {note}")
    stops = sum(result[1] for result in results)
    report.append(f"total: {stops} stops in {len(results)} runs, {sum(result[5] for result in results):.0f} CPU s")
    text = "\n".join(report)
    print(text)
    (out / "stress.txt").write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
