#!/bin/sh
# =============================================================================
# run.sh : decimator testbench and reset test in Icarus
# =============================================================================
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/decimator}
mkdir -p "$work"
cd "$work"

fail() {
    echo "decimator: $*" >&2
    exit 1
}

# compile
iverilog -g2012 -o bench.vvp "$root/tests/rtl/hued_sinc3_tb.sv" "$root/rtl/hued_sinc3.sv" \
    || fail "testbench does not compile"
iverilog -g2012 -o reset.vvp "$root/tests/rtl/hued_sinc3_reset_tb.sv" "$root/rtl/hued_sinc3.sv" \
    || fail "reset test does not compile"

# run
vvp -n bench.vvp +model="$root/tests/cases/sine_m6dbfs.txt" \
    +recorded="$root/tests/cases/modulator_dc_tt_codes.txt" > bench.log 2>&1 \
    || { cat bench.log; fail "testbench stopped"; }
vvp -n reset.vvp > reset.log 2>&1 || { cat reset.log; fail "reset test stopped"; }
cat bench.log reset.log

grep -Eq '^mismatches = [0-9]+$' bench.log || fail "no mismatches figure"
grep -Eq '^reset_unknowns = [0-9]+$' reset.log || fail "no reset_unknowns figure"
