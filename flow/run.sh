#!/usr/bin/env bash
# flow/run.sh: the sinc3 decimator (rtl/sinc3.sv) through the kit's stock OpenROAD-flow-scripts
# ($FLOW_HOME, platform ihp-sg13g2) with flow/config.mk and flow/constraint.sdc, from synthesis to
# the final report (make finish, 2 cores), then OpenSTA (flow/sta.tcl) on the final netlist and
# SPEF once per corner: slow (sg13g2_stdcell_slow_1p08V_125C.lib) and fast (..._fast_1p32V_m40C.lib),
# the SDC's 5% derate in force. Run from the project's root; everything is written under a fresh
# folder in "$SIGNOFF_DIR" (else a mktemp -d): never into /opt or a tracked part of the repository.
# Prints exactly three figure lines: route_violations (detailed routing's count at its end),
# setup_slack_ns and hold_slack_ns (worst over both corners, ns). Any failed step, missing file or
# unparsed report: a message on stderr, no figure, exit 1. Logs and reports stay in the folder.
set -euo pipefail

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

ROOT=$PWD
for f in rtl/sinc3.sv flow/config.mk flow/constraint.sdc flow/sta.tcl; do
  [[ -f $f ]] || fail "missing $f (run from the project's root)"
done
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold ORFS"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/ihp-sg13g2 ]] || fail "PDK_ROOT does not hold ihp-sg13g2"
for tool in make openroad yosys sta python3 timeout; do
  command -v $tool >/dev/null || fail "$tool not found"
done

BASE=${SIGNOFF_DIR:-}
if [[ -z $BASE ]]; then BASE=$(mktemp -d); fi
mkdir -p "$BASE"
OUT=$(mktemp -d "$BASE/flow.XXXXXX")   # fresh every run: make reuses nothing
case $OUT in
  /opt/*) fail "work folder $OUT is under /opt";;
  "$ROOT"/*) git -C "$ROOT" check-ignore -q "$OUT" || fail "work folder $OUT is in the repository, not ignored";;
esac
echo "flow/run.sh: work folder $OUT" >&2

# Run-time hooks for the flow (config.mk names them through FLOW_HOOKS)
HOOKS=$OUT/hooks
mkdir -p "$HOOKS"
cat > "$HOOKS/make_tracks.tcl" <<'EOF'
# Tracks on the cells' grid (0.48 x 0.42) on Metal1-5; the top metals as the platform has them
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF
cat > "$HOOKS/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF
cat > "$HOOKS/post_cts.tcl" <<'EOF'
# After the tree: the SDC again with propagated clocks, then setup and hold repair at both corners
set ::clock_tree_built 1
source $::env(SDM_FLOW_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

# The stock flow, from a folder of its own (tools write beside themselves)
WORK=$OUT/orfs
mkdir -p "$WORK"
LOG=$OUT/flow.log
start=$(date +%s)
if ! (cd "$WORK" && timeout -k 30 780 make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
        DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" FLOW_HOOKS="$HOOKS" finish) \
        >"$LOG" 2>&1; then
  tail -n 30 "$LOG" | sed 's/ = /: /g' >&2   # no line of it may read as a figure
  fail "the flow failed (log: $LOG)"
fi
echo "flow/run.sh: flow done in $(( $(date +%s) - start )) s" >&2

RES=$WORK/results/ihp-sg13g2/sinc3/base
LOGS=$WORK/logs/ihp-sg13g2/sinc3/base
for f in "$RES/6_final.v" "$RES/6_final.spef" "$LOGS/5_2_route.log" "$LOGS/5_2_route.json"; do
  [[ -s $f ]] || fail "the flow left no $f"
done

NUM='^-?[0-9]+(\.[0-9]+)?$'

# Detailed routing's violations at its end: its last count in the log, which must agree with the
# metric the flow recorded
drc_log=$(sed -nE 's/.*Number of violations = ([0-9]+)\.?$/\1/p' "$LOGS/5_2_route.log" | tail -n 1)
drc_json=$(python3 -c 'import json,sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
           "$LOGS/5_2_route.json" 2>/dev/null || true)
[[ $drc_log =~ ^[0-9]+$ && $drc_json =~ ^[0-9]+$ ]] || fail "no violation count in $LOGS/5_2_route.log or .json"
[[ $drc_log == "$drc_json" ]] || fail "route log says $drc_log violations, its metric $drc_json"

# Setup and hold at each corner: OpenSTA, the corner's Liberty, the same SDC and SPEF
LIB_DIR=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A LIBS=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
setups=(); holds=()
for corner in slow fast; do
  lib=$LIB_DIR/${LIBS[$corner]}
  [[ -f $lib ]] || fail "missing $lib"
  if ! STA_LIB=$lib STA_NETLIST=$RES/6_final.v STA_SPEF=$RES/6_final.spef STA_SDC=$ROOT/flow/constraint.sdc \
       STA_REPORT=$OUT/sta_$corner.rpt timeout -k 10 300 sta -no_init -no_splash -exit "$ROOT/flow/sta.tcl" \
       >"$OUT/sta_$corner.log" 2>&1; then
    tail -n 20 "$OUT/sta_$corner.log" | sed 's/ = /: /g' >&2
    fail "OpenSTA failed at the $corner corner"
  fi
  if grep -E '^(Error|Warning)' "$OUT/sta_$corner.log" | sed 's/ = /: /g' >&2; then
    fail "OpenSTA warned at the $corner corner (an unconstrained port or endpoint, or the SPEF)"
  fi
  declare -A S=()
  for item in setup hold dout_setup dout_hold; do
    v=$(awk -v k="$item" '$1 == "result" && $2 == k {print $3}' "$OUT/sta_$corner.log")
    [[ $v =~ $NUM ]] || fail "no $item slack in $OUT/sta_$corner.log"
    S[$item]=$v
  done
  setups+=("${S[setup]}"); holds+=("${S[hold]}")
  echo "flow/run.sh: $corner corner: worst setup ${S[setup]} ns, hold ${S[hold]} ns;" \
       "DOUT input path: setup ${S[dout_setup]} ns, hold ${S[dout_hold]} ns (report: $OUT/sta_$corner.rpt)" >&2
done
[[ ${#setups[@]} -eq 2 && ${#holds[@]} -eq 2 ]] || fail "slacks missing for a corner"
setup=$(printf '%s\n' "${setups[@]}" | sort -g | head -n 1)
hold=$(printf '%s\n' "${holds[@]}" | sort -g | head -n 1)
[[ $setup =~ $NUM && $hold =~ $NUM ]] || fail "slacks not parsed"

echo "route_violations = $drc_log"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
