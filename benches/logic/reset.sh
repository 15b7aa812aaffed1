#!/bin/sh
# Icarus reset test of rx_logic; prints unknown_outputs and fails when it cannot run.
set -eu
cd "$(dirname "$0")/../.."
out=${1:-build/logic-reset}
mkdir -p "$out"

command -v iverilog >/dev/null 2>&1 || { echo "reset: iverilog is not installed" >&2; exit 1; }
command -v vvp >/dev/null 2>&1 || { echo "reset: vvp is not installed" >&2; exit 1; }

# Icarus reports constant selects inside always_comb as "sorry", and still builds them.
iverilog -g2012 -o "$out/reset.vvp" -s reset_tb rtl/rx_pkg.sv \
    $(ls rtl/*.sv | grep -v rx_pkg.sv) benches/logic/reset_tb.sv 2> "$out/iverilog.log" || {
    cat "$out/iverilog.log" >&2
    echo "reset: iverilog failed" >&2
    exit 1
}
vvp -n "$out/reset.vvp" > "$out/vvp.log" 2>&1 || { cat "$out/vvp.log" >&2; exit 1; }
cat "$out/vvp.log"

count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/vvp.log")
[ -n "$count" ] || { echo "reset: no unknown_outputs line" >&2; exit 1; }
