#!/usr/bin/env bash
# The calibration controller through the kit's stock OpenROAD flow (the ferdub specification,
# section 5): flow/config.mk and flow/constraint.sdc, from Verilog to the routed, filled GDS on
# sky130hd, then the figures
#   violations      detailed-route DRC violations plus antenna-violating nets (the flow's metrics)
#   setup_slack_ns  worst setup slack over the slow and fast corners, 5 % derate included
#   hold_slack_ns   worst hold slack over the slow and fast corners, 5 % derate included
#   die_area_um2, core_area_um2, and cell_area_um2 and cells: area and count of the standard
#   cells without fill and tap cells (logic, clock tree and the flow's buffers)
# on stdout, one `name = number` a line; the flow's log and per-corner timing go to stderr and to
# files beside the flow's results.
#
# Run from the project's root. Works in $SIGNOFF_DIR when set (a sign-off run folder), else in
# build/flow; writes nothing else. Exits non-zero if the flow fails or a figure can't be read.
set -euo pipefail

die() { echo "flow/run.sh: $*" >&2; exit 1; }

root=$(pwd)
[ -f "$root/rtl/ferdub_cal.sv" ] && [ -f "$root/flow/config.mk" ] || die "run from the project's root"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME does not hold the stock flow"
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
command -v openroad >/dev/null || die "openroad is not on PATH"
command -v python3 >/dev/null || die "python3 is not on PATH"

out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
work=$(cd "$out" && pwd)/orfs
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc can hang with a long TMPDIR and no terminal.
export TMPDIR=/tmp

# The stock flow, to the last stage (finish: filled, merged GDS and the final report).
t0=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" finish > "$work/make.log" 2>&1; then
    tail -n 40 "$work/make.log" >&2
    die "the flow failed (log: $work/make.log)"
fi
echo "flow/run.sh: the flow took $(( $(date +%s) - t0 )) s" >&2

res=$work/results/sky130hd/ferdub_cal/base
logs=$work/logs/sky130hd/ferdub_cal/base
for f in "$res/6_final.odb" "$res/6_final.spef" "$res/6_final.gds" "$logs/5_2_route.json" \
         "$logs/6_report.json"; do
    [ -s "$f" ] || die "the flow left no $f"
done

# Worst slacks. The flow's own metrics time both corners in one session and give one worst slack
# for the pair, so here the final ODB and its extraction (6_final.spef) are timed again once per
# corner, with only that corner's Liberty loaded, the committed SDC (its 5 % derate included) and
# the propagated clock tree, as sign-off does: each corner's figure stands alone.
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cat > "$work/corner_sta.tcl" <<'EOF'
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_ws = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_ws = [sta::format_time [sta::worst_slack_cmd min] 4]"
# Areas and cells of the final layout: every instance but fill and well taps (physical only).
set block [ord::get_db_block]
set um [expr {double([$block getDefUnits])}]
set n 0
set a 0.0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    if {[$m getType] in {CORE_SPACER CORE_WELLTAP}} { continue }
    incr n
    set a [expr {$a + [$m getWidth] * [$m getHeight] / $um / $um}]
}
set die [$block getDieArea]
set core [$block getCoreArea]
puts "die_um2 = [expr {[$die dx] * [$die dy] / $um / $um}]"
puts "core_um2 = [expr {[$core dx] * [$core dy] / $um / $um}]"
puts "cell_um2 = $a"
puts "cell_count = $n"
EOF
for corner in slow fast; do
    case $corner in
        slow) f=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) f=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    [ -f "$f" ] || die "no Liberty $f"
    CORNER_LIB=$f FINAL_ODB=$res/6_final.odb FINAL_SDC=$root/flow/constraint.sdc \
    FINAL_SPEF=$res/6_final.spef \
        openroad -no_init -no_splash -exit "$work/corner_sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$work/sta_$corner.log" >&2; die "timing at the $corner corner failed"; }
done

python3 - "$work" "$logs" <<'EOF'
import json, math, re, sys

work, logs = sys.argv[1], sys.argv[2]

def fail(msg):
    sys.exit(f"flow/run.sh: {msg}")

def value(text, key, where):
    m = re.findall(rf"^{key} = (\S+)$", text, re.M)
    if len(m) != 1:
        fail(f"no {key} in {where}")
    try:
        v = float(m[0])
    except ValueError:
        fail(f"{key} in {where} reads {m[0]!r}")
    if not math.isfinite(v):
        fail(f"{key} in {where} is {v}")
    return v

# The router's own count after its last iteration, and the nets that its antenna check flags.
route = json.load(open(f"{logs}/5_2_route.json"))
violations = 0
for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
    if key not in route:
        fail(f"no {key} in 5_2_route.json")
    violations += int(route[key])

# Slack per corner; with no path timed (no clock, no SDC) OpenSTA gives a huge slack: a fail.
slack = {}
for corner in ("slow", "fast"):
    text = open(f"{work}/sta_{corner}.log").read()
    if re.search(r"\[ERROR", text):
        fail(f"errors in the {corner} corner's timing (sta_{corner}.log)")
    for kind in ("setup", "hold"):
        v = value(text, f"{kind}_ws", f"sta_{corner}.log")
        if abs(v) > 1e6:
            fail(f"{kind} slack at {corner} is {v}: no path is timed")
        slack[kind, corner] = v
        print(f"# {corner}: {kind} slack {v:.4f} ns", file=sys.stderr)

# Areas and count from the final ODB (the slow corner's session; the layout is the same).
text = open(f"{work}/sta_slow.log").read()
geo = {k: value(text, k, "sta_slow.log") for k in ("die_um2", "core_um2", "cell_um2", "cell_count")}
if min(geo.values()) <= 0:
    fail(f"an empty layout: {geo}")

print(f"violations = {violations}")
print(f"setup_slack_ns = {min(slack['setup', c] for c in ('slow', 'fast')):.4f}")
print(f"hold_slack_ns = {min(slack['hold', c] for c in ('slow', 'fast')):.4f}")
print(f"die_area_um2 = {geo['die_um2']:.1f}")
print(f"core_area_um2 = {geo['core_um2']:.1f}")
print(f"cell_area_um2 = {geo['cell_um2']:.1f}")
print(f"cells = {int(geo['cell_count'])}")
EOF
