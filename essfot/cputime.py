import pathlib
import re
import sys

# ngspice's analysis time is wall-clock time, so a run that shares the machine reads long. The
# CPU of the whole CI run is read from the processes by .ci/run.
SECONDS = [re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE),
           re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$", re.MULTILINE)]
COUNTS = {
    "accepted": re.compile(r"^Accepted timepoints = (\S+)\s*$", re.MULTILINE),
    "rejected": re.compile(r"^Rejected timepoints = (\S+)\s*$", re.MULTILINE),
    "iterations": re.compile(r"^Transient iterations = (\S+)\s*$", re.MULTILINE),
}
COLUMNS = ["elapsed_s"] + list(COUNTS)
NOT_READ = "not read"


def last_number(pattern, text, kind):
    found = pattern.findall(text)
    if not found:
        return None
    try:
        return kind(found[-1])
    except ValueError:
        return None


def run_cost(log):
    """Elapsed seconds, accepted and rejected time points and transient iterations of one run; None where not read."""
    text = pathlib.Path(log).read_text(errors="replace")
    cost = {"elapsed_s": None}
    for pattern in SECONDS:
        cost["elapsed_s"] = last_number(pattern, text, float)
        if cost["elapsed_s"] is not None:
            break
    for name, pattern in COUNTS.items():
        cost[name] = last_number(pattern, text, int)
    return cost


def cell(value, name):
    if value is None:
        return f"{NOT_READ:>12s}"
    return f"{value:12.3f}" if name == "elapsed_s" else f"{value:12d}"


def row(name, cost):
    return f"{name:60s}" + "".join(cell(cost[column], column) for column in COLUMNS)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m essfot.cputime BUILD_FOLDER", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[0])
    logs = sorted(folder.glob("**/run.log"))
    if not logs:
        print(f"no run logs under {folder}", file=sys.stderr)
        return 1

    # one row a run
    print(f"{'run':60s}" + "".join(f"{column:>12s}" for column in COLUMNS))
    costs = []
    for log in logs:
        cost = run_cost(log)
        costs.append(cost)
        print(row(str(log.parent.relative_to(folder)), cost))

    # sums over the runs that reported each figure
    total = {}
    missing = {}
    for column in COLUMNS:
        values = [cost[column] for cost in costs if cost[column] is not None]
        total[column] = sum(values) if values else None
        missing[column] = len(costs) - len(values)
    print(row("total over the runs read", total))
    print(f"{'runs not read':60s}" + "".join(f"{missing[column]:12d}" for column in COLUMNS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
