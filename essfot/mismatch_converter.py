import argparse
import concurrent.futures
import dataclasses
import pathlib
import re
import shutil
import subprocess
import sys

from essfot import cputime, post
from essfot.stress import OSDI, ROOT, kit_root, simulate
from essfot.trim_search import COSIM, LOGIC_COPY, LOGIC_PATH
from essfot.waveform import MeasurementError, crossings, read_wrdata

DECK = ROOT / "benches" / "startup.sp"
CELLS = ["bias", "iref", "timer", "feedback", "zcd", "driver", "power_nmos", "lsup", "lsdn", "damper", "ontime_limit"]
MAX_JOBS = 8
CI_SEEDS = 16  # signoff's samples 1 to 16 run at seeds 1 to 16
FIGURES = ["t_band_us", "vout_max", "vcap_max", "vout_mean", "lx_peak_v", "il_turn_on_max_ma", "pulses", "bound_pulses",
           "ramp_done_rises_max", "zcd_out_rises_max"]
COUNTS = ["accepted", "rejected", "iterations"]
EVENT_NETS = ["v(xessfot.gate)", "v(xessfot.fb_low)", "v(xessfot.ramp_run)", "v(xessfot.ramp_done)",
              "v(xessfot.zcd_en)", "v(xessfot.zcd_out)"]
DIODE_CURRENT = 1e-3  # inductor current above which the diode counts as conducting with the switch off


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    temp: float
    vlogic: float


# The same models and conditions as signoff's tt and ss_cold corners, with the mismatch sections.
CORNERS = {
    "tt": Corner("tt", "tt", "typ", 27, 1.2),
    "ss_cold": Corner("ss_cold", "ss", "wcs", -20, 1.08),
}


@dataclasses.dataclass
class Case:
    corner: Corner
    vdd: float
    seed: int
    folder: pathlib.Path


def header(case, kit):
    models = kit / "libs.tech" / "ngspice" / "models"
    corner = case.corner
    sections = [("cornerMOSlv.lib", f"mos_{corner.process}_mismatch"),
                ("cornerMOShv.lib", f"mos_{corner.process}_mismatch"),
                ("cornerRES.lib", f"res_{corner.res}_mismatch"), ("cornerCAP.lib", f"cap_{corner.res}_mismatch"),
                ("cornerHBT.lib", f"hbt_{corner.res}_mismatch"), ("cornerDIO.lib", f"dio_{corner.process}")]
    lines = [f"* start-up at {corner.name}, {case.vdd:g} V, {corner.temp:g} C, mismatch seed {case.seed}"]
    lines += [f".lib {models / name} {section}" for name, section in sections]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", f".option seed={case.seed} method=gear",
              f".temp {corner.temp:g}", f".param vdd={case.vdd:g}", f".param vlogic={corner.vlogic:g}"]
    lines += [f".include ip/{cell}.spice" for cell in CELLS]
    lines += [f".include {kit / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}"]
    return "\n".join(lines) + "\n"


def write_case(case, kit):
    # Each run gets its own copy of the netlists, so later edits of the tree cannot reach it.
    (case.folder / "ip").mkdir(parents=True, exist_ok=True)
    (case.folder / "benches").mkdir(exist_ok=True)
    body = DECK.read_text().replace(LOGIC_PATH, f'"./{LOGIC_COPY}"').replace("$ROOT", str(ROOT))
    body = body.splitlines(keepends=True)
    shutil.copyfile(COSIM, case.folder / LOGIC_COPY)
    (case.folder / "run.sp").write_text(body[0] + header(case, kit) + "".join(body[1:]))
    for cell in CELLS + ["essfot"]:
        (case.folder / "ip" / f"{cell}.spice").write_text((ROOT / "ip" / f"{cell}.spice").read_text())
    (case.folder / "benches" / "board.spice").write_text((ROOT / "benches" / "board.spice").read_text())
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [f"osdi {osdi / name}" for name in OSDI]
    (case.folder / ".spiceinit").write_text("\n".join(init + ["set xtrtol=7"]) + "\n")


def solver_counts(text):
    """Accepted and rejected time points and transient Newton iterations from a log's rusage lines."""
    return {name: cputime.last_number(pattern, text, int) for name, pattern in cputime.COUNTS.items()}


def stop_event(folder, stop, vin):
    """The last edge of the control nets before the stop, and whether the diode was conducting."""
    try:
        wave = read_wrdata(folder / "startup.dat", post.CONVERTER)
        edges = read_wrdata(folder / "edges.dat", post.EDGES)
    except MeasurementError as error:
        return f"no waveform: {error}"
    last = []
    for source in (wave, edges):
        for name in EVENT_NETS:
            if name not in source:
                continue
            for direction in ("rise", "fall"):
                times = crossings(source["time"], source[name], 0.5 * vin, direction)
                if times.size:
                    last.append((times[-1], f"{name[2:-1].split('.')[-1]} {direction}"))
    time = wave["time"]
    conducting = wave["i(vil)"][-1] > DIODE_CURRENT and wave["v(xessfot.gate)"][-1] < 0.5 * vin
    state = "diode conducting" if conducting else "diode idle"
    step = time[-1] - time[-2] if time.size > 1 else float("nan")
    if not last:
        return f"{state}, last step {step * 1e9:.2f} ns"
    when, name = max(last)
    return f"{name} {1e9 * (stop - when):.0f} ns before, {state}, last step {step * 1e9:.2f} ns"


def stop_time(text):
    """The time of ngspice's 'timestep too small' stop, or None."""
    found = re.search(r"timestep too small; time = ([0-9.]+(?:[eE][+-]?[0-9]+)?)", text, re.IGNORECASE)
    return float(found.group(1)) if found else None


def evaluate(case):
    returncode, cpu_s = simulate(case)
    log = (case.folder / "run.log").read_text(errors="replace")
    result = {"case": case, "cpu_s": cpu_s, **solver_counts(log), "figures": {}}
    stopped = stop_time(log)
    try:
        time = read_wrdata(case.folder / "startup.dat", post.CONVERTER)["time"]
        if result["accepted"] is None:
            result["accepted"] = len(time)
        reached = time[-1]
    except MeasurementError:
        reached = float("nan")
    if stopped is not None or returncode != 0:
        at = stopped if stopped is not None else reached
        cause = "timestep too small" if stopped is not None else f"ngspice exit {returncode}"
        result["end"] = f"stopped at {at * 1e6:.3f} us, {cause}: {stop_event(case.folder, at, case.vdd)}"
        return result
    result["end"] = f"finished at {reached * 1e6:.1f} us"
    done = subprocess.run([sys.executable, "-m", "essfot.post", "startup", "--folder", str(case.folder)],
                          cwd=ROOT, capture_output=True, text=True)
    (case.folder / "post.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            result["figures"][name] = float(value)
    if done.returncode != 0:
        result["end"] = f"finished at {reached * 1e6:.1f} us, post failed: {done.stderr.strip()}"
        result["post_failed"] = True
    return result


def table(results):
    head = ["corner", "vdd", "seed", "end", *FIGURES, *COUNTS, "cpu_s"]
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for result in results:
        case = result["case"]
        figures = [f"{result['figures'][name]:.6g}" if name in result["figures"] else "" for name in FIGURES]
        counts = [str(result[key]) if result.get(key) is not None else "" for key in COUNTS]
        rows.append("| " + " | ".join([case.corner.name, f"{case.vdd:g}", str(case.seed), result["end"],
                                        *figures, *counts, f"{result['cpu_s']:.0f}"]) + " |")
    return "\n".join(rows) + "\n"


def parse_case(text):
    """A CORNER:VDD argument as a corner and a supply in volts."""
    corner, _, supply = text.partition(":")
    if corner not in CORNERS:
        raise ValueError(f"{text}: the corner must be one of {', '.join(CORNERS)}")
    try:
        vdd = float(supply)
    except ValueError:
        raise ValueError(f"{text}: a case is CORNER:VDD, such as tt:2.6") from None
    if not 1.8 <= vdd <= 2.6:
        raise ValueError(f"{text}: the supply must be 1.8 to 2.6 V")
    return CORNERS[corner], vdd


def parse(argv):
    parser = argparse.ArgumentParser(description="Run the start-up bench with the kit's mismatch at fixed seeds.")
    parser.add_argument("--out", required=True, help="run folder, under build/")
    parser.add_argument("--case", action="append", required=True, metavar="CORNER:VDD",
                        help="a corner and supply, such as tt:2.6; repeat for more")
    parser.add_argument("--seeds", type=int, nargs="+", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    if len(set(args.seeds)) != len(args.seeds):
        parser.error("each seed may be given once")
    for seed in args.seeds:
        if seed <= CI_SEEDS:
            parser.error(f"seed {seed} is one of CI's samples; use seeds above {CI_SEEDS}")
    if len(set(args.case)) != len(args.case):
        parser.error("each case may be given once")
    try:
        args.case = [parse_case(text) for text in args.case]
    except ValueError as error:
        parser.error(str(error))
    out = pathlib.Path(args.out).resolve()
    if ROOT / "build" not in out.parents:
        parser.error(f"{args.out}: the run folder must be under build/")
    args.out = out
    return args


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    kit = kit_root()
    if not (ROOT / "build" / "rtl" / "essfot_cosim.vvp").is_file():
        raise SystemExit("build/rtl/essfot_cosim.vvp is missing: run make rtl")
    out = args.out
    cases = [Case(corner, vdd, seed, out / f"{corner.name}_{vdd:g}v_seed{seed}")
             for corner, vdd in args.case for seed in args.seeds]
    for case in cases:
        write_case(case, kit)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(evaluate, cases))
    text = table(results)
    print(text, end="")
    (out / "mismatch.md").write_text(text)
    failed = [result for result in results if not result["end"].startswith("finished") or result.get("post_failed")]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
