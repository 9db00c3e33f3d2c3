#!/usr/bin/env bash
# ==========================================================================
# run.sh  sequencer testbench or reset test in Icarus
# ==========================================================================
set -euo pipefail

case "${1:-}" in
    bench) top=dorms_seq_tb;       figure=failures ;;
    reset) top=dorms_seq_reset_tb; figure=unknown_outputs ;;
    *)     echo "usage: $0 bench|reset" >&2; exit 2 ;;
esac

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

iverilog -g2012 -Wall -I rtl/tb -s "$top" -o "$work/$top.vvp" rtl/dorms_seq.sv "rtl/tb/$top.sv"
vvp -n "$work/$top.vvp" | tee "$work/$top.log"

# a run that stopped before its figure line is a failed simulation
grep -Eq "^$figure = [0-9]+$" "$work/$top.log"
