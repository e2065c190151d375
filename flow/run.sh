#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh             control logic through the stock flow
#------------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-${SIGNOFF_DIR:-}}"
if [ -z "$work" ]; then
  echo "flow: give a work folder or set SIGNOFF_DIR" >&2
  exit 1
fi
mkdir -p "$work"
work="$(cd "$work" && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
results="$work/results/ihp-sg13g2/aaf_ctrl/base"

orfs() {
  make -C "$flow_home" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" AAF_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 "$@"
}

# synthesis to detailed route and fill
orfs finish > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
}

# sign-off timing, one library corner at a time
for corner in SLOW FAST; do
  library="$(orfs -s "print-${corner}_LIB_FILES" | sed -n "s/^${corner}_LIB_FILES: //p")"
  if [ -z "$library" ] || [ ! -f "$library" ]; then
    echo "flow: no single ${corner}_LIB_FILES library" >&2
    exit 1
  fi
  name="${corner,,}"
  AAF_RESULTS="$results" AAF_LIBRARY="$library" AAF_CORNER="$name" AAF_WORK="$work" \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" \
    > "$work/timing_$name.log" 2>&1 || {
    tail -n 30 "$work/timing_$name.log" >&2
    echo "flow: timing at the $name corner failed" >&2
    exit 1
  }
done

python3 "$root/flow/report.py" "$work"
