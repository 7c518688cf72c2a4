#!/usr/bin/env bash
# Stock OpenROAD flow on ratio_fsm

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build}/flow
seed=7

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
echo "flow: ratio_fsm on ihp-sg13g2 in $work"

# Run every stage to the final report, timing the CPU
if ! /usr/bin/time -f '%U %S %e' -o "$work/time.txt" \
    make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      NUM_CORES=2 OR_SEED=$seed finish >"$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  echo "flow: the stock flow failed, log in $work/flow.log"
  exit 1
fi
read -r user system wall <"$work/time.txt"
echo "flow: done in $(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.0f", u + s }') s of CPU, $wall s of wall time"

# Read the figures from the flow's own reports
python3 - "$work" <<'PYTHON'
import pathlib
import re
import sys

work = pathlib.Path(sys.argv[1])
design = "ihp-sg13g2/ratio_fsm/base"
reports = work / "reports" / design
logs = work / "logs" / design
status = 0


def last_number(path, pattern):
    if not path.is_file():
        print(f"flow: {path} is missing", file=sys.stderr)
        return None
    found = re.findall(pattern, path.read_text(errors="replace"), re.MULTILINE)
    if not found:
        print(f"flow: no match for '{pattern}' in {path}", file=sys.stderr)
        return None
    return float(found[-1])


# Worst slack over both corners, derated, after extraction
slack = {}
table = reports / "6_ratio_fsm_slack.rpt"
if table.is_file():
    for line in table.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and re.fullmatch(r"-?\d+\.\d+", fields[2]):
            slack.setdefault(fields[0], {})[fields[1]] = float(fields[2])
            print(f"flow: {fields[0]} slack at {fields[1]} {fields[2]} ns", file=sys.stderr)
else:
    print(f"flow: {table} is missing", file=sys.stderr)


def worst(check):
    found = slack.get(check, {})
    if sorted(found) != ["fast", "slow"]:
        print(f"flow: no {check} slack for both corners in {table}", file=sys.stderr)
        return None
    return min(found.values())


setup = worst("setup")
hold = worst("hold")

# Violations of the last detailed-route iteration
violations = last_number(logs / "5_2_route.log", r"Number of violations = (\d+)")

if setup is None:
    status = 1
else:
    print(f"setup_slack_ns = {setup:.4f}")
if hold is None:
    status = 1
else:
    print(f"hold_slack_ns = {hold:.4f}")
if violations is None:
    status = 1
else:
    print(f"route_violations = {int(violations)}")
sys.exit(status)
PYTHON
