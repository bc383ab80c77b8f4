#!/bin/sh
# The calibration controller's bench `sar` (the ferdub architecture, section 5): compiles the
# self-checking bench and the reset test with the controller in Icarus Verilog, runs both, and
# prints `failures = N` and `x_after_reset = N` (with `checks` and `looks`, the number of checks
# made). Builds in $SIGNOFF_DIR, or in a temporary folder when run by hand.
#
# It exits non-zero, printing no figure, when a compilation or a simulation fails, when a bench
# ends before its $finish, or when a figure is missing, doubled or not a whole number: a bench
# that can't run never reads as zero failures.
set -eu

if [ -n "${SIGNOFF_DIR:-}" ]; then
    out=$(cd "$SIGNOFF_DIR" && pwd)
else
    out=$(mktemp -d)
    trap 'rm -rf "$out"' EXIT
fi
cd "$(dirname "$0")/../.."

fail() {
    echo "sar: $*" >&2
    exit 1
}

# bench NAME FILE: compile and run one bench; its log is $out/NAME.log.
bench() {
    iverilog -g2012 -Wall -s "$1" -o "$out/$1.vvp" "$2" rtl/ferdub_cal.sv \
        > "$out/$1.compile.log" 2>&1 || { cat "$out/$1.compile.log" >&2; fail "$1 does not compile"; }
    vvp -n "$out/$1.vvp" > "$out/$1.log" 2>&1 || { cat "$out/$1.log" >&2; fail "$1: vvp exited with an error"; }
    # Icarus says where $finish was called; without it the simulation ran out of events early.
    grep -q '\$finish called at' "$out/$1.log" || { cat "$out/$1.log" >&2; fail "$1 ended before its \$finish"; }
    # The benches' own lines (failed checks, cases) for the log, not the figures.
    grep -v -E '^[a-z_]+ = ' "$out/$1.log" || true
}

# figure NAME LOG: the one whole number printed as `NAME = N` in LOG.
figure() {
    lines=$(grep -c -E "^$1 = " "$2" || true)
    [ "$lines" = 1 ] || fail "$1 printed $lines times in $(basename "$2"), once expected"
    value=$(sed -n -E "s/^$1 = ([0-9]+)\$/\\1/p" "$2")
    [ -n "$value" ] || fail "$1 is not a whole number in $(basename "$2"): $(grep -E "^$1 = " "$2")"
    echo "$value"
}

bench ferdub_cal_tb benches/sar/ferdub_cal_tb.sv
bench ferdub_cal_reset_tb benches/sar/ferdub_cal_reset_tb.sv

failures=$(figure failures "$out/ferdub_cal_tb.log")
checks=$(figure checks "$out/ferdub_cal_tb.log")
unknown=$(figure x_after_reset "$out/ferdub_cal_reset_tb.log")
looks=$(figure looks "$out/ferdub_cal_reset_tb.log")
[ "$checks" -gt 0 ] || fail "the bench made no check"
[ "$looks" -gt 0 ] || fail "the reset test looked at nothing"

echo "failures = $failures"
echo "checks = $checks"
echo "x_after_reset = $unknown"
echo "looks = $looks"
