#!/bin/sh
# Icarus unit testbenches of the logic; each prints failures = N and the script fails on any.
# usage: benches/logic/unit.sh [BENCH ...], every bench by default
set -eu
cd "$(dirname "$0")/../.."
out=build/logic-unit
mkdir -p "$out"

command -v iverilog >/dev/null 2>&1 || { echo "unit: iverilog is not installed" >&2; exit 1; }
command -v vvp >/dev/null 2>&1 || { echo "unit: vvp is not installed" >&2; exit 1; }

# the modules each bench needs
sources() {
    case "$1" in
        prbs7) echo rtl/prbs7.sv ;;
        aligner) echo rtl/capture.sv rtl/demux2.sv rtl/aligner.sv ;;
        mm_cdr) echo rtl/capture.sv rtl/mm_cdr.sv ;;
        thr_cal) echo rtl/rx_pkg.sv rtl/thr_cal.sv ;;
        rx_logic) echo rtl/rx_pkg.sv $(ls rtl/*.sv | grep -v rx_pkg.sv) ;;
        *) echo "unit: no bench $1" >&2; return 1 ;;
    esac
}

benches=${*:-prbs7 aligner mm_cdr thr_cal rx_logic}
status=0
for bench in $benches; do
    files=$(sources "$bench") || exit 1
    # Icarus reports constant selects inside always_comb as "sorry", and still builds them.
    if ! iverilog -g2012 -o "$out/$bench.vvp" -s "${bench}_tb" $files \
            "benches/logic/${bench}_tb.sv" 2> "$out/$bench.iverilog.log"; then
        cat "$out/$bench.iverilog.log" >&2
        echo "$bench: does not compile" >&2
        status=1
        continue
    fi
    if ! vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1; then
        status=1
    fi
    failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/$bench.log")
    if [ -z "$failures" ]; then
        echo "$bench: no failures line" >&2
        status=1
        failures=unknown
    elif [ "$failures" -ne 0 ]; then
        grep '^FAIL' "$out/$bench.log" >&2 || true
        status=1
    fi
    echo "$bench failures = $failures"
done
exit $status
