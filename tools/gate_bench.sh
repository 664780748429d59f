#!/usr/bin/env bash
# tp_ctrl's logic bench on the gate-level netlist with the kit's cell models, zero delay.
# Usage: tools/gate_bench.sh [NETLIST]
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
netlist=${1:-$root/build/flow/results/ihp-sg13g2/tp_ctrl/base/6_final.v}
models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
bench=$root/tb/tp_ctrl_tb.sv
out=$root/build/tb

die() { echo "gate_bench: $*" >&2; exit 1; }

[[ -s $netlist ]] || die "no netlist at $netlist"
grep -qE '^\s*module\s+tp_ctrl\b' "$netlist" || die "$netlist holds no module tp_ctrl"
grep -qE '^\s*sg13g2_[a-z0-9_]+\s' "$netlist" || die "$netlist instantiates no sg13g2 cell"
for f in "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" "$bench"; do
  [[ -s $f ]] || die "missing $f"
done
mkdir -p "$out" || die "cannot make $out"

# Without -gspecify the models' path delays are not applied; the kit gives them all as 0.0.
# Icarus says "sorry" on every ifnone edge path of the models and goes on; those lines are dropped.
if ! iverilog -g2012 -o "$out/tp_ctrl_gate.vvp" "$netlist" "$models/sg13g2_stdcell.v" \
    "$models/sg13g2_udp.v" "$bench" > "$out/tp_ctrl_gate_build.log" 2>&1; then
  grep -v 'sorry: ifnone with an edge-sensitive path' "$out/tp_ctrl_gate_build.log" >&2
  die "compile failed"
fi

vvp -n "$out/tp_ctrl_gate.vvp" > "$out/tp_ctrl_gate.log" 2>&1
rc=$?
if (( rc != 0 )); then
  tail -20 "$out/tp_ctrl_gate.log" >&2
  die "vvp exited $rc"
fi

grep -E '^FAIL|^  ' "$out/tp_ctrl_gate.log"
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/tp_ctrl_gate.log" | tail -1)
cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$out/tp_ctrl_gate.log" | tail -1)
[[ -n $failures && -n $cases ]] || die "no counts in $out/tp_ctrl_gate.log"
(( cases > 0 )) || die "no case ran"

echo "gate_cases = $cases"
echo "gate_failures = $failures"
