import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from essfot import measure, post
from essfot.cputime import run_cost
from essfot.waveform import MeasurementError, crossings, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "rtl" / "essfot_cosim.vvp"
# ngspice lowercases the model line, so a path with capitals in it does not open. The decks read a
# copy of the logic in the run folder under a lowercase name, as signoff's own decks do.
LOGIC_COPY = "logic.vvp"
LOGIC_PATH = '"$ROOT/build/rtl/essfot_cosim.vvp"'

# CALIBRATOR
# As in rtl/calibrator.sv. Each trial runs 16 ramps in slots of 5 clock cycles and sums the
# edges that each ramp outlasts, and a sum of 64 or more raises the code by the trial's weight.
BITS = 5
TARGET_NS = 500.0
CLOCK_PERIOD = 125e-9
PERIOD_NS = 1e9 * CLOCK_PERIOD
WAIT_CYCLES = 96
SYNC_CYCLES = 2
SLOT_CYCLES = 5
RAMPS = 16
LONG_COUNT = 64

# TIMER DECK
# The command leaves the logic's output bridge 0.51 ns after the clock edge at the pin, 10 ps in
# the input bridge and 0.5 ns in d_cosim. ramp_done takes the same 10 ps into the logic, so each
# ramp is timed from the edge at the pin to ramp_done at the down-shifter's output.
RAMP_START = 25e-6
SLOT = SLOT_CYCLES * CLOCK_PERIOD
RAMP_WINDOW = (SLOT_CYCLES - 1) * CLOCK_PERIOD
SLOTS = 3
STOP = RAMP_START + SLOTS * SLOT
COMMAND_DELAY = 0.51e-9
COMMAND_EDGE = 0.2e-9
START_LIMIT = 20e-9
TIMER = ["v(vin)", "v(vddl)", "v(bias_ok)", "v(ramp_run)", "v(ramp_done_l)"]

# CONVERTER
# In trim mode the first pulse comes 15 to 18 us after enable, after the 24 settling ramps.
FIRST_PULSE = "25u"
TON_LIMITS_NS = (480.0, 520.0)

FAILURES = [re.compile(pattern, re.IGNORECASE | re.MULTILINE) for pattern in (
    r"timestep too small.*$",
    r"^.*simulation\(s\) aborted.*$",
    r"^\s*error\b.*$",
    r"^.*\berror:.*$",
    r"^.*\bfatal\b.*$",
)]
FINISHED = re.compile(r"^Total (analysis|CPU) time \(seconds\)", re.MULTILINE)


class SimulationError(Exception):
    pass


def edge_count(ramp_ns):
    """Clock edges that the calibrator counts for a ramp of this length from its start edge.

    The synchroniser delays the ramp's start and end by the same two edges, so the count is the
    number of the slot's later edges that the ramp outlasts. A ramp still running at the slot's
    last edge is cut there and counts every edge.
    """
    if math.isnan(ramp_ns) or ramp_ns < 0:
        raise MeasurementError(f"ramp of {ramp_ns} ns")
    if math.isinf(ramp_ns):
        return SLOT_CYCLES - 1
    return min(int(ramp_ns // PERIOD_NS), SLOT_CYCLES - 1)


def trial_is_long(ramps_ns):
    """The calibrator's decision on a trial whose 16 ramps take the given lengths in ns in turn."""
    lengths = list(ramps_ns) if np.iterable(ramps_ns) else [ramps_ns]
    if not lengths:
        raise MeasurementError("no ramp for the trial")
    total = sum(edge_count(lengths[index % len(lengths)]) for index in range(RAMPS))
    return total >= LONG_COUNT


def binary_search(ramps_ns):
    """Final code and the trials in order, for a function giving a trial's ramp lengths in ns at a code."""
    result = 0
    trials = []
    for step in range(BITS):
        weight = 16 >> step
        trial = result + weight - 1
        trials.append(trial)
        if trial_is_long(ramps_ns(trial)):
            result += weight
    return result, trials


def code_bits(code):
    """Bit number to value, most significant first."""
    return {bit: (code >> bit) & 1 for bit in reversed(range(BITS))}


# NGSPICE

def check_log(path):
    """Raise on any sign that the ngspice run in this log failed or did not finish."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no log")
    text = path.read_text(errors="replace")
    for pattern in FAILURES:
        found = pattern.search(text)
        if found:
            raise SimulationError(f"{path}: {found.group(0).strip()}")
    if not FINISHED.search(text):
        raise SimulationError(f"{path}: the run did not reach rusage")


def run_ngspice(folder, deck):
    log = folder / "run.log"
    with open(log, "w") as stream:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT)
    check_log(log)
    if done.returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {done.returncode}")
    return log


def check_environment():
    """Files and settings that every deck here needs, from the environment signoff gives a command."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    init = pathlib.Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
    for path in (header, netlist, init, COSIM):
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")

    # The decks take the thread count and the [spice] init lines from signoff's own .spiceinit.
    if not re.search(r"^set num_threads=1\s*$", init.read_text(), re.MULTILINE):
        raise SimulationError(f"{init}: no 'set num_threads=1'")
    seeds = re.findall(r"^\.option.*\bseed=(\d+)", header.read_text(), re.MULTILINE | re.IGNORECASE)
    if len(seeds) != 1:
        raise SimulationError(f"{header}: {len(seeds)} seed options, expected one")
    if os.environ.get("SIGNOFF_SEED") and seeds[0] != os.environ["SIGNOFF_SEED"]:
        raise SimulationError(f"{header}: seed {seeds[0]}, SIGNOFF_SEED {os.environ['SIGNOFF_SEED']}")
    return pathlib.Path(os.environ["SIGNOFF_DIR"]), header, netlist


def header_params(header):
    return [line for line in header.read_text().splitlines() if line.lower().startswith(".param")]


# TIMER RAMP

TIMER_DECK = """\
* SUPPLIES
vstore store 0 {vdd}
rstore store vin 0.2
cin vin 0 10u
vddl_src vddl_src 0 {vlogic}
rddl vddl_src vddl 1
cddl vddl 0 100n
vref_src vref_src 0 0.6
rref vref_src vref 1k

* CONTROLS
* Enable at 1 us. The ramp command as the logic's output bridge drives it, in calibration slots
* at the trial code from ramp_start, each ramp cut at its slot's last edge. The first slot
* follows a long rest, so the later ones are measured.
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_src bias_en 50
vcode4 code4_src 0 {code4 * vdd}
vcode3 code3_src 0 {code3 * vdd}
vcode2 code2_src 0 {code2 * vdd}
vcode1 code1_src 0 {code1 * vdd}
vcode0 code0_src 0 {code0 * vdd}
rcode4 code4_src code4_vin 50
rcode3 code3_src code3_vin 50
rcode2 code2_src code2_vin 50
rcode1 code1_src code1_vin 50
rcode0 code0_src code0_vin 50

* BLOCKS
* The calibrator's path as in ip/essfot.spice: kit inverter and up-shifter on the ramp command,
* the down-shifter on ramp_done, and the switch up-shifter held off with its clear on ramp_done.
xbias vin 0 bias_en bias_ok ib_iref ib_timer ib_fb ib_zcd bias_loop bias_loop bias
xiref vin 0 vref bias_en ib_iref iref_loop iref_loop iout iref
xtimer vin 0 vref bias_en ib_timer iout ramp_run code4_vin code3_vin code2_vin code1_vin code0_vin ramp_done timer
xinv_ramp_run ramp_run_l ramp_run_n vddl 0 sg13g2_inv_1
xup_ramp_run vddl vin 0 ramp_run_l 0 ramp_run lsup
xinv_sw_on sw_on_l vddl vddl 0 sg13g2_inv_1
xup_sw_on vddl vin 0 sw_on_l ramp_done sw_on lsup
xdn_bias_ok vin vddl 0 bias_ok bias_ok_l lsdn
xdn_ramp_done vin vddl 0 ramp_done ramp_done_l lsdn

* LOADS
* The feedback and detector bias outputs are left on mirror diodes of their own size.
xload_fb ib_fb ib_fb vin vin sg13_hv_pmos w=2u l=4u
xload_zcd ib_zcd ib_zcd vin vin sg13_hv_pmos w=20u l=4u ng=5
cw_bias_en bias_en 0 40f
cw_ramp_run ramp_run 0 25f
cw_sw_on sw_on 0 15f
cw_code4 code4_vin 0 15f
cw_code3 code3_vin 0 15f
cw_code2 code2_vin 0 15f
cw_code1 code1_vin 0 15f
cw_code0 code0_vin 0 15f
cw_bias_ok bias_ok 0 15f
cw_ramp_done ramp_done 0 15f
cw_ib_iref ib_iref 0 20f
cw_ib_timer ib_timer 0 20f
cw_ib_fb ib_fb 0 30f
cw_ib_zcd ib_zcd 0 30f
cw_iout iout 0 20f
cw_vref vref 0 60f

* STEP CONTROL
* As in benches/board.spice: the step is held near 10 ns while ramp_run is high and near 0.4 ns
* while C1 passes the reference or ramp_done swings, and is free to grow to 200 ns in the wait.
* The measured ramp runs in steps near 1 ns up to ramp_done: steps near 10 ns read it 1 to 1.5 ns
* short.
bstep step_drive 0 v={sin(2 * pi * time / 120n) * min(1, v(ramp_run) / vdd)}
rstep step_drive step_hold 1k
cstep step_hold 0 1p
bstep_fine step_fine_drive 0 v={sin(2 * pi * time / 12n) * (time > ramp_start + slot - 10n)
+ * max(0, min(1, (v(ramp_run) - v(ramp_done)) / vdd))}
rstep_fine step_fine_drive step_fine_hold 1k
cstep_fine step_fine_hold 0 1p
bstep_edge step_edge_drive 0 v={sin(2 * pi * time / 4n) * min(1, 6.25 * (
+ max(0, (v(ramp_done) / vdd - 0.1) * (0.9 - v(ramp_done) / vdd))
+ + max(0, (v(xtimer.ramp) - 0.595) * (0.625 - v(xtimer.ramp)) * 0.64 / (0.03 * 0.03))))}
rstep_edge step_edge_drive step_edge_hold 1k
cstep_edge step_edge_hold 0 1p

.tran 1n {stop} 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata timer.dat v(vin) v(vddl) v(bias_ok) v(ramp_run) v(ramp_done_l)
rusage all
.endc
.end
"""


def command_source():
    """The logic's ramp command, low while a ramp runs, in the calibrator's slots."""
    points = [(0.0, "{vlogic}")]
    for slot in range(SLOTS):
        start = RAMP_START + slot * SLOT + COMMAND_DELAY
        for time, level in ((start, "{vlogic}"), (start + COMMAND_EDGE, "0"), (start + RAMP_WINDOW, "0"),
                            (start + RAMP_WINDOW + COMMAND_EDGE, "{vlogic}")):
            points.append((time, level))
    text = " ".join(f"{time * 1e9:.4f}n {level}" for time, level in points)
    return f"vrun_n ramp_run_n 0 pwl({text})"


def timer_deck(header, netlist, code):
    bits = " ".join(f"code{bit}={value}" for bit, value in code_bits(code).items())
    return "\n".join([
        f"ESSFOT timer ramp at code {code}",
        f".include {header}",
        f".include {netlist}",
        f".param {bits}",
        f".param ramp_start={RAMP_START:g} slot={SLOT:g} stop={STOP:g}",
        command_source(),
        "",
        TIMER_DECK,
    ])


def measured_ramps(wave):
    """Ramp times in s of the measured slots, from each start edge to the rise of ramp_done at the logic.

    A ramp that the logic does not see end before its slot's last edge reads as infinite, since
    the calibrator cuts it there and counts every edge.
    """
    time = wave["time"]
    if time[-1] < STOP * 0.999:
        raise MeasurementError(f"the record ends at {time[-1]:g} s, before {STOP:g} s")
    vin = np.mean(wave["v(vin)"])
    vddl = np.mean(wave["v(vddl)"])
    bias_ok = measure.first_rise(time, wave["v(bias_ok)"], 0.5 * vin)

    # the calibrator's first ramp waits for the synchronised bias_ok and its wait cycles
    ready = bias_ok + (WAIT_CYCLES + SYNC_CYCLES) * CLOCK_PERIOD
    if RAMP_START < ready:
        raise MeasurementError(f"bias_ok at {bias_ok:g} s leaves the ramps from {RAMP_START:g} s unsettled")

    rises = crossings(time, wave["v(ramp_run)"], 0.5 * vin, "rise")
    done = crossings(time, wave["v(ramp_done_l)"], 0.5 * vddl, "rise")
    ramps = []
    for slot in range(1, SLOTS):
        edge = RAMP_START + slot * SLOT
        started = rises[(rises > edge) & (rises < edge + START_LIMIT)]
        if len(started) == 0:
            raise MeasurementError(f"ramp_run did not rise within {START_LIMIT * 1e9:g} ns of the edge at {edge:g} s")

        # A ramp_done still high, or inverted, would read every ramp as cut at the slot's end.
        if np.interp(started[0], time, wave["v(ramp_done_l)"]) > 0.5 * vddl:
            raise MeasurementError(f"ramp_done is high as the ramp at {started[0]:g} s starts")
        ended = done[(done > started[0]) & (done < edge + RAMP_WINDOW)]
        ramps.append(ended[0] - edge if len(ended) else math.inf)
    return ramps


class TimerSearch:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.ramps_ns = {}
        self.logs = []

    def ramp_ns(self, code):
        """The measured ramps at the code, in ns from their start edges."""
        if code not in self.ramps_ns:
            folder = self.folder / "trim" / f"code_{code:02d}"
            folder.mkdir(parents=True, exist_ok=True)
            deck = folder / "timer.sp"
            deck.write_text(timer_deck(self.header, self.netlist, code))
            self.logs.append(run_ngspice(folder, deck))
            wave = read_wrdata(folder / "timer.dat", TIMER)
            self.ramps_ns[code] = [1e9 * ramp for ramp in measured_ramps(wave)]
        return self.ramps_ns[code]


# CONVERTER RUN

def included(bench, name):
    path = ROOT / name
    if not path.is_file():
        raise SimulationError(f"benches/{bench}.sp: included {name} does not exist")
    return path.read_text().rstrip("\n")


def converter_deck(bench, header, netlist, code):
    """The bench's plain deck in trim mode at the code, with signoff's header and cells."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    if body.count(LOGIC_PATH) != 1:
        raise SimulationError(f"benches/{bench}.sp: {body.count(LOGIC_PATH)} d_cosim paths, expected one")
    body = body.replace(LOGIC_PATH, f'"./{LOGIC_COPY}"').replace("$ROOT", str(ROOT))

    # Copy the project's includes in, as signoff does, so the run folder keeps the board it ran.
    body = re.sub(r"^\.include\s+(\S+)\s*$", lambda found: included(bench, found.group(1)), body,
                  flags=re.MULTILINE | re.IGNORECASE)
    # The logic ignores the clock in trim mode, and each of its cycles costs about 60 time points.
    # The start-up deck starts from enable, so it has no first-pulse time to set.
    values = {"trim_en": 1, "clk_cycles": 1}
    if bench != "startup":
        values["t_first"] = FIRST_PULSE
    values.update({f"trim{bit}": value for bit, value in code_bits(code).items()})
    for name, value in values.items():
        body, count = re.subn(rf"^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value}", body, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError(f"benches/{bench}.sp: {count} .param entries for {name}, expected one")

    # signoff restates the header's parameters at the end, so they win over the deck's own
    end = re.search(r"^\.end\s*$", body, re.MULTILINE | re.IGNORECASE)
    if not end:
        raise SimulationError(f"benches/{bench}.sp: no .end line")
    tail = "\n".join(header_params(header))
    body = body[:end.start()] + tail + "\n" + body[end.start():]
    return "\n".join([title, f".include {header}", f".include {netlist}", body]) + "\n"


def on_time_ns(folder, bench):
    """LX width below VIN/2 farthest from 500 ns over every pulse after enable."""
    names = post.POWER if bench == "efficiency" else post.CONVERTER
    wave = read_wrdata(folder / f"{bench}.dat", names)
    time = wave["time"]
    vin = np.mean(wave["v(vinb)"])
    # The run ends at the start of a burst (benches/run_end.spice), as its first switch turn-on
    # begins, so the last turn-on has no complete on-time.
    pulses = max(len(post.turn_on_currents(wave)) - 1, post.ON_TIME_PULSES)
    widths = measure.low_pulse_widths(time, wave["v(lx)"], 0.5 * vin, post.enable_time(wave), pulses)
    return measure.farthest_from(1e9 * widths, TARGET_NS)


def print_cost(prefix, logs):
    costs = [run_cost(log) for log in logs]
    for name, key in (("timepoints", "accepted"), ("iterations", "iterations"), ("elapsed_s", "elapsed_s")):
        values = [cost[key] for cost in costs]
        if any(value is None for value in values):
            raise SimulationError(f"no {key} in one of {', '.join(str(log) for log in logs)}")
        post.figure(prefix + name, sum(values))


def search_code(folder, header, netlist):
    """The calibration code found on the timer alone, with its figures."""
    search = TimerSearch(folder, header, netlist)
    code, _ = binary_search(search.ramp_ns)
    ramps = search.ramp_ns(code)
    if not all(math.isfinite(ramp) for ramp in ramps):
        raise MeasurementError(f"a ramp at the final code {code} outlasts its slot")
    post.figure("trim_code", code)
    post.figure("trim_ramp_ns", max(ramps))
    print_cost("trim_", search.logs)
    return code


def trim_search(bench, search_only=False):
    folder, header, netlist = check_environment()

    # calibration code on the timer alone
    code = search_code(folder, header, netlist)
    if search_only:
        return

    # whole converter at that code
    deck = folder / "run.sp"
    deck.write_text(converter_deck(bench, header, netlist, code))
    shutil.copyfile(COSIM, folder / LOGIC_COPY)
    log = run_ngspice(folder, deck)
    print_cost("", [log])
    sys.stdout.flush()
    if post.main([bench, "--folder", str(folder)]) != 0:
        raise MeasurementError(f"the {bench} post failed")

    # A timer deck that drew other mismatch than the converter would give a code that fits
    # another circuit, so the converter's own on-time must confirm the code.
    ton = on_time_ns(folder, bench)
    post.figure("ton_ns", ton)
    low, high = TON_LIMITS_NS
    if not low <= ton <= high:
        raise MeasurementError(f"on-time {ton:.1f} ns at code {code} lies outside {low:g} to {high:g} ns")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["regulation", "efficiency", "startup"])
    parser.add_argument("--search-only", action="store_true", help="stop after the timer search")
    args = parser.parse_args(argv)
    try:
        trim_search(args.bench, args.search_only)
    except (SimulationError, MeasurementError) as error:
        sys.stdout.flush()
        print(f"trim search failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
