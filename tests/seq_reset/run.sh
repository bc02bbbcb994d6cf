#!/bin/sh
set -e
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
V=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
OUT=${SIGNOFF_DIR:-$(mktemp -d)}
SEQ=${SEQ_RTL:-$ROOT/rtl/seq.sv}
# the kit's specify blocks draw "sorry: ifnone" notes from Icarus: kept in iverilog.log, shown on failure
iverilog -g2012 -o "$OUT/seq_reset.vvp" -s tb "$ROOT/tests/seq_reset/tb.sv" "$SEQ" \
  "$V/sg13g2_stdcell.v" "$V/sg13g2_udp.v" 2> "$OUT/iverilog.log" \
  || { grep -v "sorry: ifnone" "$OUT/iverilog.log"; exit 1; }
vvp -n "$OUT/seq_reset.vvp" > "$OUT/seq_reset.log" || { cat "$OUT/seq_reset.log"; exit 1; }
cat "$OUT/seq_reset.log"
grep -q "^unknown_outputs = [0-9]" "$OUT/seq_reset.log"
