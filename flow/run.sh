#!/usr/bin/env bash
# Gain-decode flow
#
# The kit's density rules are left out of the KLayout DRC: they hold for the whole chip
# after its fill, not for a 100 um block.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

work=$root/build/flow
platform=ihp-sg13g2
design=gain_decode
cores=${NUM_CORES:-2}
results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base
logs=$work/logs/$platform/$design/base
kit=$PDK_ROOT/$platform/libs.ref/sg13g2_stdcell
drc_deck=$PDK_ROOT/$platform/libs.tech/klayout/tech/drc/run_drc.py
python=${PYTHON_EXE:-python3}

fail() { echo "flow: $*" >&2; exit 1; }
need() { [ -r "$1" ] || fail "$1 not found"; }

# tools and inputs
for tool in make openroad yosys klayout iverilog vvp python3 "$python"; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
"$python" -c "import klayout.db" 2>/dev/null || fail "$python has no klayout module"
need "$FLOW_HOME/Makefile"
need "$drc_deck"
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# fresh work folder, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp
start=$SECONDS

# the Liberty files that the flow repairs with, one corner each
declare -A liberty
for corner in slow fast; do
  name=${corner^^}_LIB_FILES
  value=$("${orfs[@]}" -s "print-$name" 2>/dev/null \
    | sed -n "s/^$name: *//p")
  set -- $value
  [ $# = 1 ] || fail "$name holds $# files, expected 1: $value"
  need "$1"
  liberty[$corner]=$1
done

# stock flow, stage by stage
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  "${orfs[@]}" NUM_CORES="$cores" "$stage" >"$work/$stage.log" 2>&1 \
    || { tail -20 "$work/$stage.log" >&2; fail "$stage failed, log in $work/$stage.log"; }
done
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" \
            "$results/6_final.v" "$reports/5_route_drc.rpt" "$logs/5_2_route.json"; do
  need "$file"
done
cells=$(grep -cE '^ +sg13g2_[a-z0-9_]+ [^ ]+ \(' "$results/6_final.v" || true)
echo "flow: $cells cells in the routed netlist, fill and taps aside"

# routed netlist on the logic bench
echo "flow: logic bench on the routed netlist"
python3 scripts/spice2v.py --spice spice/gain_decode.sp --subckt gain_decode \
  --cells "$kit/spice/sg13g2_stdcell.spice" --models "$kit/verilog/sg13g2_stdcell.v" \
  --module gain_decode_cells --out "$work/gain_decode_cells.v" || fail "cell netlist not written"
iverilog -g2012 -s gain_decode_tb -DDESIGN_LABEL='"routed"' -o "$work/gates_tb.vvp" \
  tb/gain_decode_tb.sv "$results/6_final.v" "$work/gain_decode_cells.v" \
  "$kit/verilog/sg13g2_udp.v" "$kit/verilog/sg13g2_stdcell.v" 2>"$work/gates_compile.log" \
  || fail "routed netlist does not compile, log in $work/gates_compile.log"
vvp -n "$work/gates_tb.vvp" >"$work/gates.log" || fail "routed netlist simulation failed"
grep -qx 'failures = 0' "$work/gates.log" \
  || { grep FAIL "$work/gates.log" >&2 || true; fail "routed netlist fails the logic bench"; }

# setup slack, one corner at a time
declare -A slack
for corner in slow fast; do
  echo "flow: timing at the $corner corner, $(basename "${liberty[$corner]}")"
  SLACK_LIB=${liberty[$corner]} SLACK_ODB=$results/6_final.odb SLACK_SPEF=$results/6_final.spef \
  SLACK_SDC=$root/flow/constraint.sdc SLACK_REPORT=$work/timing_$corner.rpt \
    openroad -no_init -no_splash -exit flow/slack.tcl >"$work/timing_$corner.log" 2>&1 \
    || { tail -5 "$work/timing_$corner.log" >&2; fail "timing at $corner failed"; }
  value=$(sed -n 's/^slack_ns = \([-0-9.]*\)$/\1/p' "$work/timing_$corner.log")
  [ -n "$value" ] || fail "no slack in $work/timing_$corner.log"
  slack[$corner]=$value
  echo "flow: $corner worst setup slack $value ns"
done

# kit DRC on the final GDS, main and extra rules, no density
echo "flow: KLayout DRC"
"$python" flow/drc_gds.py "$results/6_final.gds" "$work/drc/$design.gds" --top "$design" \
  || fail "GDS for the DRC not written"
"$python" "$drc_deck" --path="$work/drc/$design.gds" --topcell="$design" \
  --run_dir="$work/drc" --mp=1 --no_density >"$work/drc.log" 2>&1 || true
grep -q 'Total DRC Run time' "$work/drc.log" || { tail -5 "$work/drc.log" >&2; fail "KLayout DRC did not finish"; }
need "$work/drc/${design}_${design}_full.lyrdb"

# violations, then the figures
python3 flow/violations.py --route-drc "$reports/5_route_drc.rpt" \
  --route-metrics "$logs/5_2_route.json" --lyrdb "$work/drc/${design}_${design}_full.lyrdb" \
  >"$work/violations.log" || fail "violation count failed"
grep '^violations:' "$work/violations.log"
violations=$(sed -n 's/^violations = \([0-9]*\)$/\1/p' "$work/violations.log")
[ -n "$violations" ] || fail "no violation count"

echo "flow: finished in $((SECONDS - start)) s"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "violations = $violations"
