#!/bin/sh
set -e
case "${1:-}" in
    reset) bench=reset_tb figure=x_outputs ;;
    sequence) bench=seq_tb figure=failures ;;
    *) echo "usage: $0 reset|sequence" >&2; exit 2 ;;
esac
mkdir -p build/seq
iverilog -g2012 -Wall -o "build/seq/$bench" "tests/seq/$bench.sv" rtl/wk_seq.sv
vvp -n "build/seq/$bench" > "build/seq/$bench.log"
grep -v 'finish called' "build/seq/$bench.log"

# a run that stopped before its count is a failure
grep -q "^$figure = [0-9]" "build/seq/$bench.log"
