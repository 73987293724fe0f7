#!/usr/bin/env bash
# ==============================================================================
# run_logic.sh -- logic bench and reset test of the search controller
# ==============================================================================

set -u

root=$(pwd)
out=${SIGNOFF_DIR:-build/logic}
status=0

fail() {
    echo "run_logic: $*" >&2
    status=1
}

mkdir -p "$out" || { echo "run_logic: cannot make $out" >&2; exit 1; }
out=$(cd "$out" && pwd)

# comparison time and trigger period in ns, from the benches' own lines
compare_ns=$(python3 -m geode_probe.timing t_compare) || exit 1
trigger_ns=$(python3 -m geode_probe.timing t_trigger) || exit 1

# ------------------------------------------------------------------------------
# Compile and run, from the sources in this tree
# ------------------------------------------------------------------------------

# run BENCH SOURCES... -- NAME.log holds the compile and the simulation
run() {
    local bench=$1
    shift
    local log=$out/$bench.log
    rm -f "$out/$bench.vvp" "$log"

    if ! iverilog -g2012 -I model -s "$bench" -o "$out/$bench.vvp" "$@" >"$log" 2>&1; then
        fail "$bench does not compile (see $log)"
        return 1
    fi
    if grep -q -i 'sorry\|error' "$log"; then
        fail "$bench compiled with errors (see $log)"
        return 1
    fi

    vvp -n "$out/$bench.vvp" +model="$root/tests/cases/model_ideal.txt" \
        +compare_ns="$compare_ns" +trigger_ns="$trigger_ns" >>"$log" 2>&1
    local code=$?
    if [ $code -ne 0 ]; then
        fail "$bench exited with $code (see $log)"
        return 1
    fi
    if grep -q 'FATAL\|ERROR' "$log"; then
        fail "$bench stopped on an error (see $log)"
        return 1
    fi
    if ! grep -q '\$finish called' "$log"; then
        fail "$bench did not finish (see $log)"
        return 1
    fi
}

run geode_logic_tb rtl/geode_search.sv model/geode_channel_model.sv tb/geode_logic_tb.sv
logic_ran=$?
run geode_reset_tb rtl/geode_search.sv tb/geode_reset_tb.sv
reset_ran=$?

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# figure LOG NAME -- the one count that LOG prints under NAME
figure() {
    local lines
    lines=$(grep -E "^$2 = " "$1" 2>/dev/null)
    if [ "$(printf '%s\n' "$lines" | grep -c -E "^$2 = [0-9]+$")" -ne 1 ] \
        || [ "$(printf '%s\n' "$lines" | wc -l)" -ne 1 ]; then
        fail "$(basename "$1") gives no single '$2 = N' line"
        return 1
    fi
    printf '%s\n' "${lines#"$2 = "}"
}

# Only a bench that ran to its end gives figures.
logic_log=$out/geode_logic_tb.log
reset_log=$out/geode_reset_tb.log

if [ $logic_ran -eq 0 ] && failures=$(figure "$logic_log" failures) \
    && checks=$(figure "$logic_log" checks); then
    if [ "$checks" -gt 0 ]; then
        echo "failures = $failures"
        echo "geode_logic_tb: $checks checks, $failures failed" >&2
        grep '^FAIL ' "$logic_log" | head -n 20 >&2
    else
        fail "geode_logic_tb made no check"
    fi
else
    status=1
fi

if [ $reset_ran -eq 0 ] && unknowns=$(figure "$reset_log" reset_unknowns) \
    && samples=$(figure "$reset_log" samples); then
    if [ "$samples" -gt 0 ]; then
        echo "reset_unknowns = $unknowns"
        echo "geode_reset_tb: $samples samples of every output" >&2
        grep '^UNKNOWN ' "$reset_log" | head -n 20 >&2
    else
        fail "geode_reset_tb took no sample"
    fi
else
    status=1
fi

exit $status
