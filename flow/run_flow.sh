#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow for ihp-sg13g2, then violations and derated slack of the routed result
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
liberty=$flow_home/platforms/ihp-sg13g2/lib

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp

fail() {
    echo "flow stopped: $1 (see $2)" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$work"

# Flow, from synthesis to the final GDS
(cd "$work" && make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    NUM_CORES="${FLOW_CORES:-$(nproc)}" > "$work/flow.log" 2>&1) \
    || fail "the stock flow failed" "$work/flow.log"
[[ -s $results/6_final.odb && -s $results/6_final.spef ]] || fail "no routed result" "$work/flow.log"

# Routing and antenna check
RESULTS_DIR=$results REPORTS_DIR=$reports openroad -no_init -exit "$root/flow/check.tcl" \
    > "$work/check.log" 2>&1 || fail "the violation check failed" "$work/check.log"

# OpenSTA, one Liberty corner at a time
for corner in slow fast; do
    case $corner in
        slow) file=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) file=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    RESULTS_DIR=$results REPORTS_DIR=$reports CORNER=$corner LIBERTY=$file \
        sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
        || fail "OpenSTA failed at the $corner corner" "$work/timing_$corner.log"
done

# Figures, only once every number is present and finite
python3 - "$reports" <<'PYTHON'
import math
import sys
from pathlib import Path

reports = Path(sys.argv[1])

def read(name):
    pairs = dict(line.split() for line in (reports / name).read_text().splitlines() if line.strip())
    return {key: float(value) for key, value in pairs.items()}

violations = read("violations.txt")
corners = [read(f"timing_{corner}.txt") for corner in ("slow", "fast")]
setup = min(corner["setup"] for corner in corners)
hold = min(corner["hold"] for corner in corners)
if not all(math.isfinite(value) for value in (setup, hold, *violations.values())):
    sys.exit("flow stopped: a slack or count is not a finite number; the paths may be unconstrained")

print(f"violations = {int(violations['routing'] + violations['antenna'])}")
print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
PYTHON
