#!/usr/bin/env bash
# Gain-decode flow

# The kit's density rules are left out of the KLayout DRC. They hold for the whole chip
# after its fill, not for a 100 um block.
# FLOW_CONFIG and FLOW_WORK take another configuration and work folder, for the runs that
# try a departure from the stock settings (Design notes, Gain decode).
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

config=${FLOW_CONFIG:-$root/flow/config.mk}
work=${FLOW_WORK:-$root/build/flow}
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

# check the tools and inputs
for tool in make openroad yosys klayout iverilog vvp python3 "$python"; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
"$python" -c "import klayout.db" 2>/dev/null || fail "$python has no klayout module"
need "$FLOW_HOME/Makefile"
need "$drc_deck"
need "$config"
config=$(realpath "$config")
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work")

# start a fresh work folder, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp
start=$SECONDS

# find the Liberty files that the flow repairs with, one corner each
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

# run the stock flow, stage by stage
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

# run the routed netlist on the logic bench
echo "flow: logic bench on the routed netlist"
python3 scripts/spice2v.py --spice spice/gain_decode.sp --subckt gain_decode \
  --cells "$kit/spice/sg13g2_stdcell.spice" --models "$kit/verilog/sg13g2_stdcell.v" \
  --power vdd --ground vss \
  --module gain_decode_cells --out "$work/gain_decode_cells.v" || fail "cell netlist not written"
iverilog -g2012 -s gain_decode_tb -DDESIGN_LABEL='"routed"' -o "$work/gates_tb.vvp" \
  tb/gain_decode_tb.sv "$results/6_final.v" "$work/gain_decode_cells.v" \
  "$kit/verilog/sg13g2_udp.v" "$kit/verilog/sg13g2_stdcell.v" 2>"$work/gates_compile.log" \
  || fail "routed netlist does not compile, log in $work/gates_compile.log"
vvp -n "$work/gates_tb.vvp" >"$work/gates.log" || fail "routed netlist simulation failed"
grep -qx 'failures = 0' "$work/gates.log" \
  || { grep FAIL "$work/gates.log" >&2 || true; fail "routed netlist fails the logic bench"; }

# read one figure of a log, printed once as "name = value"
figure() {
  local name=$1 form=$2 log=$3 values
  values=$(sed -n "s/^$name = \($form\)\$/\1/p" "$log")
  [ "$(printf '%s\n' "$values" | grep -c .)" = 1 ] || fail "no single $name in $log"
  printf '%s\n' "$values"
}
number='-\{0,1\}[0-9][0-9]*\.[0-9]*'
count='[0-9][0-9]*'

# time setup and hold slack, slew and capacitance limits, one corner at a time
declare -A slack hold slew cap
for corner in slow fast; do
  echo "flow: timing at the $corner corner, $(basename "${liberty[$corner]}")"
  SLACK_LIB=${liberty[$corner]} SLACK_ODB=$results/6_final.odb SLACK_SPEF=$results/6_final.spef \
  SLACK_SDC=$root/flow/constraint.sdc SLACK_REPORT=$work/timing_$corner.rpt \
    openroad -no_init -no_splash -exit flow/slack.tcl >"$work/timing_$corner.log" 2>&1 \
    || { tail -5 "$work/timing_$corner.log" >&2; fail "timing at $corner failed"; }
  log=$work/timing_$corner.log
  slack[$corner]=$(figure slack_ns "$number" "$log")
  hold[$corner]=$(figure hold_slack_ns "$number" "$log")
  slew[$corner]=$(figure slew_violations "$count" "$log")
  cap[$corner]=$(figure cap_violations "$count" "$log")
  echo "flow: $corner worst setup slack ${slack[$corner]} ns, hold slack ${hold[$corner]} ns"
  echo "flow: $corner pins over their limits: slew ${slew[$corner]}, capacitance ${cap[$corner]}"
done

# run the kit DRC on the final GDS, main and extra rules, no density
echo "flow: KLayout DRC"
"$python" flow/drc_gds.py "$results/6_final.gds" "$work/drc/$design.gds" --top "$design" \
  || fail "GDS for the DRC not written"
"$python" "$drc_deck" --path="$work/drc/$design.gds" --topcell="$design" \
  --run_dir="$work/drc" --mp=1 --no_density >"$work/drc.log" 2>&1 || true
grep -q 'Total DRC Run time' "$work/drc.log" || { tail -5 "$work/drc.log" >&2; fail "KLayout DRC did not finish"; }
need "$work/drc/${design}_${design}_full.lyrdb"

# run the kit antenna deck on the same GDS, beside the router's own antenna check
echo "flow: kit antenna deck"
"$python" "$drc_deck" --path="$work/drc/$design.gds" --topcell="$design" \
  --run_dir="$work/antenna" --mp=1 --antenna_only >"$work/antenna.log" 2>&1 || true
grep -q 'Total DRC Run time' "$work/antenna.log" \
  || { tail -5 "$work/antenna.log" >&2; fail "kit antenna deck did not finish"; }
need "$work/antenna/${design}_${design}_antenna.lyrdb"

# count the violations, then print the figures
python3 flow/violations.py --route-drc "$reports/5_route_drc.rpt" \
  --route-metrics "$logs/5_2_route.json" --lyrdb "$work/drc/${design}_${design}_full.lyrdb" \
  --antenna-lyrdb "$work/antenna/${design}_${design}_antenna.lyrdb" \
  >"$work/violations.log" || fail "violation count failed"
grep '^violations:' "$work/violations.log"
violations=$(figure violations "$count" "$work/violations.log")

# name the checks this flow does not make
echo "flow: LVS of the routed block: not run. The stock flow's make lvs has no deck for" \
  "ihp-sg13g2 (it writes 'LVS not supported on this platform'), and the kit's LVS deck" \
  "does not yet match the routed GDS to the flow's CDL."

echo "flow: finished in $((SECONDS - start)) s"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "violations = $violations"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
echo "slew_violations = $((slew[slow] + slew[fast]))"
echo "cap_violations = $((cap[slow] + cap[fast]))"
