#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow_dir")
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
logs=$work/logs/ihp-sg13g2/essfot_logic/base

# RUN
# One core, since the flow shares the machine with the converter runs. Yosys's ABC hangs
# under a long TMPDIR.
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp
TIMEFORMAT='flow CPU time: %U s user, %S s system, %R s wall'
time make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work" NUM_CORES=1 > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the ORFS run failed, see $work/flow.log" >&2
  exit 1
}

# FIGURES
python3 - "$logs" <<'PY'
import json
import sys
from pathlib import Path

logs = Path(sys.argv[1])
keys = {
    "setup_slack_slow_ns": ("6_report.json", "finish__timing__setup__ws__corner:slow"),
    "hold_slack_slow_ns": ("6_report.json", "finish__timing__hold__ws__corner:slow"),
    "setup_slack_fast_ns": ("6_report.json", "finish__timing__setup__ws__corner:fast"),
    "hold_slack_fast_ns": ("6_report.json", "finish__timing__hold__ws__corner:fast"),
    "route_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
}
figures = {}
for name, (file, key) in keys.items():
    try:
        figures[name] = float(json.loads((logs / file).read_text())[key])
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"flow: no {key} in {logs / file}: {error!r}")
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
PY
