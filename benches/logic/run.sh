#!/bin/sh
# The logic bench: every closed-loop case in Verilator around the model, then the Icarus reset
# test. Prints failures, cases and unknown_outputs; exits non-zero when a part cannot run.
set -eu
cd "$(dirname "$0")/../.."
out=${SIGNOFF_DIR:-build/logic-bench}
params=${LOGIC_PARAMS:-tests/cases/model-tt}
mkdir -p "$out"

for tool in verilator iverilog vvp make g++; do
    command -v "$tool" >/dev/null 2>&1 || { echo "logic: $tool is not installed" >&2; exit 1; }
done

# BUILD
make -s logic-harness LOGIC_BUILD="$out/build" >&2 || { echo "logic: the harness does not build" >&2; exit 1; }

# CASES
status=0
"$out/build/harness" cases --params "$params" > "$out/cases.log" 2>&1 || status=$?
# the case lines, less the summary, which is printed once at the end
grep -v -E '^(failures|cases) = ' "$out/cases.log" || true
[ "$status" -eq 0 ] || { echo "logic: the harness stopped with status $status" >&2; exit 1; }
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/cases.log")
cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$out/cases.log")
[ -n "$failures" ] && [ -n "$cases" ] || { echo "logic: no failures or cases line" >&2; exit 1; }

# RESET TEST
sh benches/logic/reset.sh "$out/reset" > "$out/reset.log" 2>&1 || { cat "$out/reset.log" >&2; exit 1; }
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
[ -n "$unknown" ] || { echo "logic: no unknown_outputs line" >&2; exit 1; }

echo "failures = $failures"
echo "cases = $cases"
echo "unknown_outputs = $unknown"
