#!/usr/bin/env bash
# Test register bench in Icarus

set -euo pipefail
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:?set SIGNOFF_DIR to a work folder}

# compile the testbench, the register and the model
echo "register: compiling in $work"
iverilog -g2012 -Wall -s register_tb -o "$work/register_tb.vvp" \
  benches/register_tb.sv rtl/tfb_testreg.sv model/tfb_buffer_model.sv

# run it, keeping a log to read the figures from
echo "register: simulating"
vvp -n "$work/register_tb.vvp" | tee "$work/register.log"

# fail when a figure is missing or printed twice
for figure in bench_failures reset_unknowns; do
  count=$(grep -c "^$figure = [0-9][0-9]*\$" "$work/register.log" || true)
  if [ "$count" != 1 ]; then
    echo "register: $figure was printed $count times, expected once" >&2
    exit 1
  fi
done
