#!/bin/sh
# ==============================================================================
# run.sh: sar_trim through the stock sky130hd flow, then its figures
# ==============================================================================
# Usage: flow/run.sh [WORK_DIR]   (default build/flow; emptied first)
# Prints route_violations and the setup and hold slack of each corner, or
# nothing and exits 1 when the flow, OpenSTA or a report fails. The flow's
# own output goes to WORK_DIR/flow.log: any "name = number" line on stdout
# would be taken as a figure.

set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$(realpath -m "${1:-$ROOT/build/flow}")
CORES=2

fail() { echo "flow: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
case "$WORK/" in "$ROOT"/build/?*|/tmp/?*) ;; *) fail "work folder not under build/: $WORK";; esac

# ---- Stock flow: synthesis to the final layout -------------------------------
rm -rf "$WORK" && mkdir -p "$WORK"
stock() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
       NUM_CORES=$CORES "$@"
}
TMPDIR=/tmp stock > "$WORK/flow.log" 2>&1 || fail "stock flow failed, see $WORK/flow.log"

# ---- OpenSTA, one corner a session -------------------------------------------
for corner in slow fast; do
  var=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  libs=$(stock -s "print-$var" 2>/dev/null | sed -n "s/^$var: *//p")
  [ -n "$libs" ] || fail "no $var in flow/config.mk"
  FLOW_CORNER=$corner FLOW_LIBS=$libs FLOW_SDC="$ROOT/flow/sar_trim.sdc" \
  FLOW_RESULTS="$WORK/results/sky130hd/sar_trim/base" FLOW_OUT="$WORK" \
    sta -no_init -no_splash -exit "$ROOT/flow/report.tcl" > "$WORK/sta_$corner.rpt" 2>&1 \
    || fail "OpenSTA failed at $corner, see $WORK/sta_$corner.rpt"
done

# ---- Figures -----------------------------------------------------------------
if [ -n "${SIGNOFF_DIR:-}" ]; then
  cp "$WORK"/sta_*.rpt "$SIGNOFF_DIR"/
fi
exec python3 "$ROOT/flow/figures.py" "$WORK"
