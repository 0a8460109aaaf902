import pathlib

import pytest

from essfot import mismatch_converter as runner

BUILD = runner.ROOT / "build" / "mismatch_converter"

RUSAGE = """Total analysis time (seconds) = 1474.2
Total iterations = 216301
Transient iterations = 216273
Transient timepoints = 60512
Accepted timepoints = 45620
Rejected timepoints = 14892
Transient iterations for the last time point = 4
"""
STOPPED = """doAnalyses: TRAN:  Timestep too small; time = 8.83012e-05, timestep = 2.5e-19: trouble with node "vin"
run simulation(s) aborted
"""


def result(corner, vdd, seed, end, figures=None, counts=(45620, 14892, 216273), cpu=1222.4):
    case = runner.Case(runner.CORNERS[corner], vdd, seed, pathlib.Path("unused"))
    return {"case": case, "end": end, "figures": figures or {}, "cpu_s": cpu,
            **dict(zip(runner.COUNTS, counts))}


# SOLVER COUNTS

def test_counts_come_from_the_rusage_lines():
    assert runner.solver_counts(RUSAGE) == {"accepted": 45620, "rejected": 14892, "iterations": 216273}


def test_counts_of_a_log_without_rusage_are_none():
    assert runner.solver_counts(STOPPED) == {"accepted": None, "rejected": None, "iterations": None}


def test_stop_time_is_read_from_the_message():
    assert runner.stop_time(STOPPED) == pytest.approx(88.3012e-6)


def test_no_stop_in_a_finished_log():
    assert runner.stop_time(RUSAGE) is None


# TABLE

def test_table_has_a_row_a_run_and_every_column():
    figures = {"t_band_us": 90.61, "vout_max": 3.0712, "vcap_max": 3.0301, "vout_mean": 3.0012,
               "lx_peak_v": 3.414, "pulses": 41}
    text = runner.table([result("tt", 2.6, 17, "finished at 262.0 us", figures),
                         result("ss_cold", 1.8, 18, "stopped at 88.301 us, timestep too small: diode idle",
                                counts=(None, None, None))])
    lines = text.splitlines()
    head = [cell.strip() for cell in lines[0].strip("|").split("|")]
    assert head == ["corner", "vdd", "seed", "end", *runner.FIGURES, *runner.COUNTS, "cpu_s"]
    assert len(lines) == 4
    first = [cell.strip() for cell in lines[2].strip("|").split("|")]
    assert first[:4] == ["tt", "2.6", "17", "finished at 262.0 us"]
    assert first[head.index("vout_max")] == "3.0712"
    assert first[head.index("accepted")] == "45620"
    assert first[-1] == "1222"
    second = [cell.strip() for cell in lines[3].strip("|").split("|")]
    assert second[head.index("vout_max")] == ""
    assert second[head.index("iterations")] == ""
    assert len(second) == len(head)


# ARGUMENTS

def arguments(*extra):
    return ["--out", str(BUILD), *extra]


def test_cases_and_seeds_are_read():
    args = runner.parse(arguments("--case", "tt:2.6", "--case", "ss_cold:1.8", "--seeds", "17", "24"))
    assert args.case == [(runner.CORNERS["tt"], 2.6), (runner.CORNERS["ss_cold"], 1.8)]
    assert args.seeds == [17, 24]
    assert args.out == BUILD.resolve()
    assert 1 <= args.jobs <= runner.MAX_JOBS


@pytest.mark.parametrize("extra", [
    ("--case", "tt:2.6", "--seeds", "16"),
    ("--case", "tt:2.6", "--seeds", "17", "17"),
    ("--case", "ff_hot:2.6", "--seeds", "17"),
    ("--case", "tt", "--seeds", "17"),
    ("--case", "tt:3.3", "--seeds", "17"),
    ("--case", "tt:2.6", "--case", "tt:2.6", "--seeds", "17"),
    ("--case", "tt:2.6", "--seeds", "17", "--jobs", "9"),
    ("--case", "tt:2.6", "--seeds", "17", "--jobs", "0"),
])
def test_bad_arguments_are_refused(extra):
    with pytest.raises(SystemExit):
        runner.parse(arguments(*extra))


def test_run_folder_must_be_under_build(tmp_path):
    with pytest.raises(SystemExit):
        runner.parse(["--out", str(tmp_path), "--case", "tt:2.6", "--seeds", "17"])


def test_eight_jobs_are_allowed():
    assert runner.parse(arguments("--case", "tt:2.6", "--seeds", "17", "--jobs", "8")).jobs == 8
