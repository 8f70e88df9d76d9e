#!/usr/bin/env bash
# tfb_testreg through the OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}/flow
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

# Yosys's abc hangs with a long TMPDIR or no TERM
export TMPDIR=/tmp
export TERM=${TERM:-dumb}
export TROUGHFREE_ROOT=$root

results=$run/work/results/sky130hd/tfb_testreg/base

flow_make() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$run/design/config.mk" \
    WORK_HOME="$run/work" NUM_CORES=2 "$@"
}

setting() {
  local value
  value=$(flow_make -s "print-$1" | sed -n "s/^$1: //p")
  if [ -z "$value" ] || [ ! -f "$value" ]; then
    echo "flow: $1 names no file: '$value'" >&2
    exit 1
  fi
  echo "$value"
}

openroad_run() {
  local name=$1 script=$2
  if ! openroad -no_init -exit -threads 2 "$script" >"$run/$name.log" 2>&1; then
    tail -n 20 "$run/$name.log" >&2
    echo "flow: $name failed, log in $run/$name.log" >&2
    exit 1
  fi
}

# Copy the configuration out of the project
rm -rf "$run"
mkdir -p "$run/reports"
cp -r "$root/flow" "$run/design"

# Run the flow
echo "flow: synthesis to final layout, log in $run/make.log"
if ! flow_make >"$run/make.log" 2>&1; then
  tail -n 30 "$run/make.log" >&2
  echo "flow: make failed" >&2
  exit 1
fi
test -s "$results/6_final.odb"

# Judge the final layout
export TESTREG_ODB=$results/6_final.odb
export TESTREG_SDC=$run/design/tfb_testreg.sdc
export TESTREG_REPORTS=$run/reports
export TESTREG_FIGURES=$run/figures.txt
: >"$TESTREG_FIGURES"

echo "flow: route check"
openroad_run violations "$run/design/violations.tcl"

# Time one corner at a time
for corner in slow fast; do
  upper=${corner^^}
  liberty=$(setting "${upper}_LIB_FILES")
  rules=$(setting "${upper}_RC_RULES")
  echo "flow: slack at $corner, $(basename "$liberty") with $(basename "$rules")"
  TESTREG_CORNER=$corner TESTREG_LIBERTY=$liberty TESTREG_RC_RULES=$rules \
    openroad_run "slack_$corner" "$run/design/slack.tcl"
done

# Print the figures only when all five are there
if [ "$(grep -c ' = ' "$TESTREG_FIGURES")" -ne 5 ]; then
  cat "$TESTREG_FIGURES" >&2
  echo "flow: expected five figures" >&2
  exit 1
fi
cat "$TESTREG_FIGURES"
