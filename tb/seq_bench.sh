#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# seq_bench.sh  builds and runs the sequencer bench in Verilator
# ----------------------------------------------------------------------------

set -euo pipefail

run_dir=${SIGNOFF_DIR:-build/seq}
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)

sources=(tb/seq_bench.sv model/athwart_analog.sv rtl/athwart_seq.sv rtl/athwart_sar.sv)

# The RTL carries no timescale, so the model's is given here. One
# compilation unit without precompiled headers costs no more CPU than the
# parallel build and leaves 2 MB instead of 150 MB.
rm -rf "$run_dir/seq_bench_obj" "$run_dir/seq_bench"
if ! verilator --binary --timing --timescale 1ps/1fs --build-jobs 1 \
        -MAKEFLAGS VM_PARALLEL_BUILDS=0 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY \
        --top-module seq_bench -Mdir "$run_dir/seq_bench_obj" -o "$run_dir/seq_bench" \
        "${sources[@]}" > "$run_dir/seq_bench_build.log" 2>&1; then
    tail -20 "$run_dir/seq_bench_build.log"
    echo "seq_bench: build failed" >&2
    exit 1
fi

# The bench prints its counts last, so a run that stops before them
# failed. Verilator's own closing lines start with a dash.
"$run_dir/seq_bench" +verilator+quiet "$@" | tee "$run_dir/seq_bench.log"
grep -v '^- ' "$run_dir/seq_bench.log" | tail -1 | grep -Eq '^failures = [0-9]+$' || {
    echo "seq_bench: no failure count, the run did not finish" >&2
    exit 1
}
