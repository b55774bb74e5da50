#!/usr/bin/env bash
# decim: the sinc3 decimator's command bench (no corners: logic in Icarus, run once).
#   1. benches/decim/tb_sinc3.sv: self-checking bench around the modulator's real-number model
#      (model/sdm.sv, model/ideal.params, seed 1) and bench-forced bitstreams; prints each
#      failure, then the figure `failures = N`.
#   2. benches/decim/tb_reset.sv: reset test; prints `reset_unknowns = N` (x or z output bits
#      at each DCLK edge after rst_n rises).
# Runs in the project's root; writes only under $SIGNOFF_DIR (a fresh mktemp -d if unset).
# Exits non-zero, with no figure for the failed part, if iverilog or vvp is missing, a compile
# or a simulation fails, or a bench's summary line is missing or can't be parsed.
set -u -o pipefail

die() { echo "decim: $*" >&2; exit 1; }

# Icarus 13 or later (the model uses break statements, which Icarus 12 refuses); vvp from the
# same installation as the iverilog found first on PATH.
iverilog_bin=$(command -v iverilog) || die "iverilog not found on PATH"
vvp_bin="$(dirname "$iverilog_bin")/vvp"
[ -x "$vvp_bin" ] || die "no vvp beside $iverilog_bin"
ivl_major=$("$iverilog_bin" -V 2>/dev/null | sed -n '1s/^Icarus Verilog version \([0-9][0-9]*\)\..*/\1/p')
[ -n "$ivl_major" ] || die "can't read the version of $iverilog_bin"
[ "$ivl_major" -ge 13 ] || die "$iverilog_bin is Icarus $ivl_major; version 13 or later is needed"
for f in rtl/sinc3.sv model/sdm.sv model/ideal.params benches/decim/tb_sinc3.sv benches/decim/tb_reset.sv; do
  [ -f "$f" ] || die "missing $f (run from the project's root)"
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
  out="$SIGNOFF_DIR/decim"
else
  out="$(mktemp -d)" || die "mktemp -d failed"
fi
mkdir -p "$out" || die "can't create $out"

# Compile and run one bench (name, its plusargs, then its sources); it must reach its "NAME done"
# line. Prints its one summary line, which must match the given pattern.
run_bench() {
  local name=$1 plusargs=$2 pattern=$3; shift 3
  "$iverilog_bin" -g2012 -Wall -o "$out/$name.vvp" -s "$name" "$@" > "$out/$name.compile.log" 2>&1 \
    || { cat "$out/$name.compile.log" >&2; die "$name: compile failed"; }
  # shellcheck disable=SC2086
  "$vvp_bin" -n "$out/$name.vvp" $plusargs > "$out/$name.log" 2>&1 \
    || { tail -n 20 "$out/$name.log" >&2; die "$name: simulation failed (log: $out/$name.log)"; }
  grep -qx "$name done" "$out/$name.log" || die "$name: the bench did not reach its end"
  local summary
  summary=$(grep -E "^$name $pattern\$" "$out/$name.log") || die "$name: no summary line"
  [ "$(printf '%s\n' "$summary" | wc -l)" -eq 1 ] || die "$name: more than one summary line"
  printf '%s\n' "$summary"
}

# ---- self-checking bench ---------------------------------------------------------------------
summary=$(run_bench tb_sinc3 "+params=model/ideal.params +seed=1" 'failures [0-9]+ words [0-9]+' \
  rtl/sinc3.sv model/sdm.sv benches/decim/tb_sinc3.sv) || exit 1
failures=$(printf '%s\n' "$summary" | awk '{print $3}')
listed=$(grep -c '^FAIL ' "$out/tb_sinc3.log")
[ "$listed" -eq "$failures" ] || die "tb_sinc3: $listed failures listed, $failures counted"

# ---- reset test ------------------------------------------------------------------------------
rsummary=$(run_bench tb_reset "" 'unknowns [0-9]+ edges [0-9]+ words [0-9]+' \
  rtl/sinc3.sv benches/decim/tb_reset.sv) || exit 1
unknowns=$(printf '%s\n' "$rsummary" | awk '{print $3}')

# ---- figures ---------------------------------------------------------------------------------
grep '^FAIL ' "$out/tb_sinc3.log"
grep '^UNKNOWN ' "$out/tb_reset.log"
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
