import pathlib
import re
import sys

PATTERNS = [re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)"),
            re.compile(r"Total CPU time \(seconds\) = ([0-9.eE+-]+)")]


def run_seconds(log):
    text = log.read_text(errors="replace")
    for pattern in PATTERNS:
        found = pattern.findall(text)
        if found:
            return float(found[-1])
    return None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m essfot.cputime BUILD_FOLDER", file=sys.stderr)
        return 2
    logs = sorted(pathlib.Path(argv[0]).glob("**/run.log"))
    if not logs:
        print(f"no run logs under {argv[0]}", file=sys.stderr)
        return 1
    print(f"{'run':60s} {'seconds':>9s}")
    for log in logs:
        seconds = run_seconds(log)
        name = str(log.parent.relative_to(argv[0]))
        print(f"{name:60s} {seconds:9.1f}" if seconds is not None else f"{name:60s} {'not read':>9s}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
