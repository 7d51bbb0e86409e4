#!/usr/bin/env bash
# Gain-decode logic bench
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic}
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell

fail() { echo "logic: $*" >&2; exit 1; }

strict=0
case "${1:-}" in
  --strict) strict=1 ;;
  "") ;;
  *) fail "unknown option $1" ;;
esac

for tool in iverilog vvp python3; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
for file in "$kit/spice/sg13g2_stdcell.spice" "$kit/verilog/sg13g2_stdcell.v" \
            "$kit/verilog/sg13g2_udp.v"; do
  [ -r "$file" ] || fail "$file not found"
done
mkdir -p "$out"

echo "logic: cell netlist from spice/gain_decode.sp"
python3 scripts/spice2v.py --spice spice/gain_decode.sp --subckt gain_decode \
  --cells "$kit/spice/sg13g2_stdcell.spice" --models "$kit/verilog/sg13g2_stdcell.v" \
  --power vdd --ground vss \
  --module gain_decode_cells --out "$out/gain_decode_cells.v" || fail "netlist not written"

# Icarus has no ifnone on edge paths, so the kit's specify blocks give one note each
echo "logic: compiling with $(iverilog -V 2>/dev/null | head -1)"
status=0
iverilog -g2012 -s gain_decode_tb -o "$out/gain_decode_tb.vvp" \
  tb/gain_decode_tb.sv rtl/gain_decode.sv "$out/gain_decode_cells.v" \
  "$kit/verilog/sg13g2_udp.v" "$kit/verilog/sg13g2_stdcell.v" 2>"$out/compile.log" || status=$?
notes=$(grep -c 'sorry: ifnone with an edge-sensitive path' "$out/compile.log" || true)
grep -v 'sorry: ifnone with an edge-sensitive path' "$out/compile.log" >&2 || true
echo "logic: $notes notes on the kit's specify blocks in $out/compile.log"
[ "$status" = 0 ] || fail "compile failed"

echo "logic: simulating"
vvp -n "$out/gain_decode_tb.vvp" | tee "$out/logic.log" || fail "simulation failed"

count=$(grep -c '^failures = [0-9][0-9]*$' "$out/logic.log" || true)
[ "$count" = 1 ] || fail "the bench printed $count failure counts, expected 1"
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/logic.log")
if [ "$failures" = 0 ]; then
  echo "logic: every check passed"
  exit 0
fi
# the sign-off row fails on the printed count; --strict, from make logic, exits 1 as well
echo "logic: $failures of the bench's checks failed" >&2
[ "$strict" = 1 ] && exit 1
exit 0
