#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# seq_reset.sh  builds and runs the sequencer reset test in Icarus
# ----------------------------------------------------------------------------

set -euo pipefail

run_dir=${SIGNOFF_DIR:-build/seq}
mkdir -p "$run_dir"

sources=(tb/seq_reset.sv rtl/athwart_seq.sv rtl/athwart_sar.sv)

rm -f "$run_dir/seq_reset.vvp"
if ! iverilog -g2012 -o "$run_dir/seq_reset.vvp" "${sources[@]}" \
        > "$run_dir/seq_reset_build.log" 2>&1; then
    cat "$run_dir/seq_reset_build.log"
    echo "seq_reset: build failed" >&2
    exit 1
fi

# vvp exits non-zero on $fatal, which the test calls when it checked too little
vvp -n "$run_dir/seq_reset.vvp" | tee "$run_dir/seq_reset.log"
tail -1 "$run_dir/seq_reset.log" | grep -Eq '^unknown_outputs = [0-9]+$' || {
    echo "seq_reset: no count of unknown outputs, the run did not finish" >&2
    exit 1
}
