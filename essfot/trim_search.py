import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from essfot import measure, post
from essfot.cputime import run_cost
from essfot.waveform import MeasurementError, crossings, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "rtl" / "essfot_cosim.vvp"

# CALIBRATOR
# As rtl/calibrator.sv: a ramp of 500 ns or more raises the code by the trial's weight.
BITS = 5
TARGET_NS = 500.0
CLOCK_PERIOD = 125e-9
WAIT_CYCLES = 96
SYNC_CYCLES = 2

# TIMER DECK
RAMP_START = 25e-6
RAMP_WINDOW = 1e-6
SLOT = 1.25e-6
STOP = RAMP_START + 2 * SLOT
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


def binary_search(ramp_ns):
    """Final code and the trials in order, for a function giving the ramp time in ns at a code."""
    result = 0
    trials = []
    for step in range(BITS):
        weight = 16 >> step
        trial = result + weight - 1
        trials.append(trial)
        if ramp_ns(trial) >= TARGET_NS:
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
* Enable at 1 us. A slot pair at the trial code from ramp_start: the calibrator runs its ramps
* back to back, so the second ramp is the one measured.
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_src bias_en 50
vrun run_src 0 pwl(0 0 {ramp_start} 0 {ramp_start + 1n} {vdd}
+ {ramp_start + window} {vdd} {ramp_start + window + 1n} 0 {ramp_start + slot} 0
+ {ramp_start + slot + 1n} {vdd} {ramp_start + slot + window} {vdd} {ramp_start + slot + window + 1n} 0)
rrun run_src ramp_run 50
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
xbias vin 0 bias_en bias_ok ib_iref ib_timer ib_fb ib_zcd bias_loop bias_loop bias
xiref vin 0 vref bias_en ib_iref iref_loop iref_loop iout iref
xtimer vin 0 vref bias_en ib_timer iout ramp_run code4_vin code3_vin code2_vin code1_vin code0_vin ramp_done timer
xdn_bias_ok vin vddl 0 bias_ok bias_ok_l lsdn
xdn_ramp_done vin vddl 0 ramp_done ramp_done_l lsdn

* LOADS
* The feedback and detector bias outputs are left on mirror diodes of their own size.
xload_fb ib_fb ib_fb vin vin sg13_hv_pmos w=2u l=4u
xload_zcd ib_zcd ib_zcd vin vin sg13_hv_pmos w=20u l=4u ng=5
cw_bias_en bias_en 0 40f
cw_ramp_run ramp_run 0 25f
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

.tran 1n {ramp_start + 2 * slot} 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata timer.dat v(vin) v(vddl) v(bias_ok) v(ramp_run) v(ramp_done_l)
rusage all
.endc
.end
"""


def timer_deck(header, netlist, code):
    bits = " ".join(f"code{bit}={value}" for bit, value in code_bits(code).items())
    return "\n".join([
        f"ESSFOT timer ramp at code {code}",
        f".include {header}",
        f".include {netlist}",
        f".param {bits}",
        f".param ramp_start={RAMP_START:g} window={RAMP_WINDOW:g} slot={SLOT:g}",
        "",
        TIMER_DECK,
    ])


def measured_ramp(wave):
    """Ramp time in s of the second ramp, ramp_run rise to the rise of ramp_done at the lsdn output."""
    time = wave["time"]
    if time[-1] < STOP * 0.999:
        raise MeasurementError(f"the record ends at {time[-1]:g} s, before {STOP:g} s")
    vin = np.mean(wave["v(vin)"])
    vddl = np.mean(wave["v(vddl)"])
    bias_ok = measure.first_rise(time, wave["v(bias_ok)"], 0.5 * vin)
    start = measure.first_rise(time, wave["v(ramp_run)"], 0.5 * vin, RAMP_START + 0.5 * SLOT)

    # the calibrator's first ramp waits for the synchronised bias_ok and its wait cycles
    ready = bias_ok + (WAIT_CYCLES + SYNC_CYCLES) * CLOCK_PERIOD
    if start < ready:
        raise MeasurementError(f"bias_ok at {bias_ok:g} s leaves the ramp at {start:g} s unsettled")
    done = crossings(time, wave["v(ramp_done_l)"], 0.5 * vddl, "rise")
    done = done[(done > start) & (done < start + RAMP_WINDOW)]
    if len(done) == 0:
        raise MeasurementError(f"no ramp_done within {RAMP_WINDOW * 1e9:g} ns of the ramp start")
    return done[0] - start


class TimerSearch:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.ramps_ns = {}
        self.logs = []

    def ramp_ns(self, code):
        if code not in self.ramps_ns:
            folder = self.folder / "trim" / f"code_{code:02d}"
            folder.mkdir(parents=True, exist_ok=True)
            deck = folder / "timer.sp"
            deck.write_text(timer_deck(self.header, self.netlist, code))
            self.logs.append(run_ngspice(folder, deck))
            wave = read_wrdata(folder / "timer.dat", TIMER)
            self.ramps_ns[code] = 1e9 * measured_ramp(wave)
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
    body = body.replace("$ROOT", str(ROOT))

    # Copy the project's includes in, as signoff does, so the run folder keeps the board it ran.
    body = re.sub(r"^\.include\s+(\S+)\s*$", lambda found: included(bench, found.group(1)), body,
                  flags=re.MULTILINE | re.IGNORECASE)
    # The logic ignores the clock in trim mode, and each of its cycles costs about 60 time points.
    values = {"trim_en": 1, "t_first": FIRST_PULSE, "clk_cycles": 1}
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
    for name, key in (("timepoints", "accepted"), ("iterations", "iterations"), ("cpu_s", "seconds")):
        values = [cost[key] for cost in costs]
        if any(value is None for value in values):
            raise SimulationError(f"no {key} in one of {', '.join(str(log) for log in logs)}")
        post.figure(prefix + name, sum(values))


def trim_search(bench):
    folder, header, netlist = check_environment()

    # calibration code on the timer alone
    search = TimerSearch(folder, header, netlist)
    code, _ = binary_search(search.ramp_ns)
    post.figure("trim_code", code)
    post.figure("trim_ramp_ns", search.ramp_ns(code))
    print_cost("trim_", search.logs)

    # whole converter at that code
    deck = folder / "run.sp"
    deck.write_text(converter_deck(bench, header, netlist, code))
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
    parser.add_argument("bench", choices=["regulation", "efficiency"])
    args = parser.parse_args(argv)
    try:
        trim_search(args.bench)
    except (SimulationError, MeasurementError) as error:
        sys.stdout.flush()
        print(f"trim search failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
