#!/bin/sh
# seq_reset: compile rtl/seq.sv with the kit's stdcell Verilog (for the instantiated delay cells) and the
# reset testbench in Icarus; prints unknown_outputs = N. Exits non-zero when compiling or running fails.
set -e
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
V=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
OUT=${SIGNOFF_DIR:-$(mktemp -d)}
# the kit's specify blocks draw "sorry: ifnone" notes from Icarus: kept in iverilog.log, shown on failure
iverilog -g2012 -o "$OUT/seq_reset.vvp" -s tb "$ROOT/tests/seq_reset/tb.sv" "$ROOT/rtl/seq.sv" \
  "$V/sg13g2_stdcell.v" "$V/sg13g2_udp.v" 2> "$OUT/iverilog.log" || { cat "$OUT/iverilog.log"; exit 1; }
vvp -n "$OUT/seq_reset.vvp" > "$OUT/seq_reset.log"
cat "$OUT/seq_reset.log"
grep -q "^unknown_outputs = [0-9]" "$OUT/seq_reset.log"
