#!/bin/sh
set -e
build=build/seq_bench
mkdir -p $build
verilator --binary --timing --build-jobs 1 -Wno-fatal --top-module seq_bench --Mdir $build/obj -o seq_bench \
    -F model/model.f tests/seq_bench/seq_bench.sv > $build/build.log 2>&1 || { tail -20 $build/build.log >&2; exit 1; }

# typical parameters, typed out by benches/model_bench.py
$build/obj/seq_bench $(grep -v '^#' tests/seq_bench/typical.plusargs) > $build/seq_bench.log
grep -v '^- \|^FAIL' $build/seq_bench.log || true
grep '^FAIL' $build/seq_bench.log >&2 || true

# a run that stopped before its count is a failure
grep -q "^failures = [0-9]" $build/seq_bench.log
