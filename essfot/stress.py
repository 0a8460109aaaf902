import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import subprocess
import sys

import numpy as np

from essfot import measure
from essfot.waveform import MeasurementError, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "timer_stress.sp"
CELLS = ["lsdn", "lsup"]
MAX_JOBS = 3
VLOGIC = 1.2
VREF = 0.6
WAVES = ["v(ramp_run)", "v(ramp_done)", "v(xtimer.ramp)"]

MODELS = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
          ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

# Back-to-back ramps start after a 2 us hold and last at most 0.72 us with their reset.
# Fixed slots are 1 us, with ramp_run high for 800 ns as in a calibration slot.
LOOP_START = 2e-6
LOOP_PERIOD = 0.72e-6
SLOT_START = 1e-6
SLOT_PERIOD = 1e-6
SLOT_HIGH = 0.8e-6


@dataclasses.dataclass
class Case:
    code: int
    vdd: float
    tmax_ns: float
    folder: pathlib.Path


@dataclasses.dataclass
class Result:
    case: Case
    stopped: bool
    reached_us: float
    ramps: int = 0
    false_ends: int = 0
    ramp_min_ns: float = float("nan")
    ramp_max_ns: float = float("nan")
    cpu_s: float = float("nan")
    note: str = ""


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set")
    kit = pathlib.Path(pdk) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SystemExit(f"{kit}: no such kit folder")
    return kit


def timer_netlist(revision):
    if revision is None:
        return (ROOT / "ip" / "timer.spice").read_text()
    done = subprocess.run(["git", "show", f"{revision}:ip/timer.spice"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"git show {revision}:ip/timer.spice failed: {done.stderr.strip()}")
    return done.stdout


def stop_time(args):
    if args.mode == "loop":
        return LOOP_START + args.ramps * LOOP_PERIOD
    return SLOT_START + args.ramps * SLOT_PERIOD


def header(case, args, kit):
    models = kit / "libs.tech" / "ngspice" / "models"
    bits = {f"bit{index}": (case.code >> index) & 1 for index in range(5)}
    if args.mode == "loop":
        hold = {"hold_delay": LOOP_START, "hold_low": 2 * stop_time(args), "hold_period": 4 * stop_time(args)}
    else:
        hold = {"hold_delay": SLOT_START, "hold_low": SLOT_HIGH, "hold_period": SLOT_PERIOD}
    params = {"vdd": case.vdd, "vlogic": VLOGIC, **bits, "feedback": int(args.mode == "loop"), **hold,
              "tstop": stop_time(args), "tmax": case.tmax_ns * 1e-9}
    lines = [f"* stress run at tt, {case.vdd} V, 27 C, code {case.code}, tmax {case.tmax_ns} ns"]
    lines += [f".lib {models / name} {section}" for name, section in MODELS]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}",
              ".option seed=1 method=gear",
              ".temp 27"]
    lines += [f".param {name}={value:.6g}" for name, value in params.items()]
    lines += [f".include {cell}.spice" for cell in ["timer"] + CELLS]
    lines += [f".include {kit / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}"]
    return "\n".join(lines) + "\n"


def spice_init(args, kit):
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    if args.xtrtol is not None:
        lines.append(f"set xtrtol={args.xtrtol}")
    return "\n".join(lines) + "\n"


def write_case(case, args, kit, timer):
    case.folder.mkdir(parents=True, exist_ok=True)
    body = DECK.read_text().splitlines(keepends=True)
    deck = body[0] + header(case, args, kit) + "".join(body[1:])
    (case.folder / "run.sp").write_text(deck)
    (case.folder / "timer.spice").write_text(timer)
    for cell in CELLS:
        (case.folder / f"{cell}.spice").write_text((ROOT / "ip" / f"{cell}.spice").read_text())
    (case.folder / ".spiceinit").write_text(spice_init(args, kit))


def simulate(case):
    with open(case.folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=case.folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def ramp_figures(wave, vdd):
    """Ramp times from ramp_run rising to the first true ramp_done rising in each ramp, and false ends."""
    time = wave["time"]
    half = 0.5 * vdd
    starts = measure.crossings(time, wave["v(ramp_run)"], half, "rise")
    ends = measure.crossings(time, wave["v(ramp_run)"], half, "fall")
    done = measure.crossings(time, wave["v(ramp_done)"], half, "rise")
    level = np.interp(done, time, wave["v(xtimer.ramp)"])

    ramps = []
    false_ends = int(np.sum(level < VREF))
    for start in starts:
        later = ends[ends > start]
        stop = later[0] if later.size else time[-1]
        true_done = done[(done > start) & (done <= stop) & (level >= VREF)]
        if true_done.size:
            ramps.append(true_done[0] - start)
            false_ends += true_done.size - 1
    return np.array(ramps), false_ends


def evaluate(case, args):
    tstop = stop_time(args)
    returncode, cpu_s = simulate(case)
    log = (case.folder / "run.log").read_text(errors="replace")
    try:
        wave = read_wrdata(case.folder / "stress.dat", WAVES)
    except MeasurementError as error:
        return Result(case, True, 0.0, cpu_s=cpu_s, note=str(error))

    reached = wave["time"][-1]
    stopped = returncode != 0 or "timestep too small" in log.lower() or reached < tstop * (1 - 1e-6)
    ramps, false_ends = ramp_figures(wave, case.vdd)
    result = Result(case, stopped, reached * 1e6, ramps.size, false_ends, cpu_s=cpu_s)
    if ramps.size:
        result.ramp_min_ns = ramps.min() * 1e9
        result.ramp_max_ns = ramps.max() * 1e9
    if returncode != 0:
        result.note = f"ngspice exit {returncode}"
    return result


def line(result):
    case = result.case
    spread = result.ramp_max_ns - result.ramp_min_ns
    return (f"{case.folder.name:28s} {'STOP' if result.stopped else 'ok':>4s} {result.reached_us:9.2f} "
            f"{result.ramps:6d} {result.false_ends:6d} {result.ramp_min_ns:9.2f} {result.ramp_max_ns:9.2f} "
            f"{spread:7.2f} {result.cpu_s:8.1f} {result.note}")


def parse(argv):
    parser = argparse.ArgumentParser(description="timer stress runs: stops, false ends and ramp spread")
    parser.add_argument("--out", required=True, help="run folder, under build/stress")
    parser.add_argument("--tmax", type=float, nargs="+", required=True, help="largest time step in ns")
    parser.add_argument("--codes", type=int, nargs="+", default=[0, 15, 31])
    parser.add_argument("--vdd", type=float, nargs="+", default=[1.8, 2.6])
    parser.add_argument("--ramps", type=int, default=150)
    parser.add_argument("--mode", choices=["loop", "slot"], default="loop",
                        help="loop restarts each ramp when ramp_done falls, slot gives fixed 1 us slots")
    parser.add_argument("--revision", help="take ip/timer.spice from this git revision")
    parser.add_argument("--xtrtol", type=int, help="set xtrtol for the XSPICE devices")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    if any(code not in range(32) for code in args.codes):
        parser.error("codes are 0 to 31")
    return args


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    kit = kit_root()
    timer = timer_netlist(args.revision)
    out = pathlib.Path(args.out)

    cases = [Case(code, vdd, tmax, out / f"code{code}_vdd{vdd:g}_tmax{tmax:g}n")
             for tmax in args.tmax for vdd in args.vdd for code in args.codes]
    for case in cases:
        write_case(case, args, kit, timer)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda case: evaluate(case, args), cases))

    report = [f"timer stress: mode {args.mode}, {args.ramps} ramps asked, timer "
              f"{args.revision or 'working tree'}, xtrtol {args.xtrtol or 'not set'}",
              f"{'case':28s} {'stop':>4s} {'end_us':>9s} {'ramps':>6s} {'false':>6s} {'min_ns':>9s} "
              f"{'max_ns':>9s} {'spread':>7s} {'cpu_s':>8s}"]
    report += [line(result) for result in results]
    for tmax in args.tmax:
        group = [result for result in results if result.case.tmax_ns == tmax]
        finished = [result for result in group if not result.stopped]
        report.append(f"tmax {tmax:g} ns: {sum(result.stopped for result in group)} stops in {len(group)} runs, "
                      f"{sum(result.false_ends for result in group)} false ends, "
                      f"{sum(result.cpu_s for result in group):.0f} CPU s, "
                      f"{min((result.ramps for result in finished), default=0)} ramps at least in a finished run")
    stops = sum(result.stopped for result in results)
    short = sum(result.ramps < args.ramps for result in results if not result.stopped)
    false_ends = sum(result.false_ends for result in results)
    report.append(f"total: {stops} stops in {len(results)} runs, {false_ends} false ends, "
                  f"{short} finished runs under {args.ramps} ramps, "
                  f"{sum(result.cpu_s for result in results):.0f} CPU s")
    text = "\n".join(report)
    print(text)
    (out / "stress.txt").write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
