#!/usr/bin/env bash
# Nuncal logic through the stock OpenROAD flow on ihp-sg13g2 at 4 ns, then our own reading
#   bash flow/run.sh [RUN_FOLDER]             default: $SIGNOFF_DIR
#   bash flow/run.sh --reread RUN_FOLDER      only the reading, of a flow already run there
# Limits, by count: the detailed router's 64 iterations at most (it needed 4 to 7).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow=1
if [ "${1:-}" = "--reread" ]; then
  flow=0
  shift
fi
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "flow/run.sh: give a run folder, or set SIGNOFF_DIR" >&2
  exit 2
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
# sign-off's own run folders sit in build/, which git ignores; nothing else in the tree is written
case "$out/" in
  "$root"/build/*) ;;
  "$root"/*|"$FLOW_HOME"/*)
    echo "flow/run.sh: the run folder $out lies in the repository's sources or in FLOW_HOME" >&2
    exit 2 ;;
esac

for tool in make openroad yosys python3 signoff; do
  command -v "$tool" >/dev/null || { echo "flow/run.sh: missing tool: $tool" >&2; exit 2; }
done

start=$(date +%s)
say() { echo "flow: $*" >&2; }
fail() { echo "flow: FAILED: $*" >&2; exit 1; }

# ------------------------------------------------------------------ the stock flow
work=$out/orfs
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/nuncal_logic/base
logs=$work/logs/ihp-sg13g2/nuncal_logic/base
reports=$work/reports/ihp-sg13g2/nuncal_logic/base

# Yosys's ABC hangs under a long TMPDIR. The SDC and the post-CTS hook find the SDC and
# signoff's port-budget helper through these two.
export TMPDIR=/tmp
export NUNCAL_SDC=$root/flow/constraint.sdc
export NUNCAL_SDC_HELPER=$(dirname "$(readlink -f "$(command -v signoff)")")/../sdc.tcl
[ -f "$NUNCAL_SDC_HELPER" ] || fail "no signoff SDC helper at $NUNCAL_SDC_HELPER"

if [ $flow = 1 ]; then
  rm -rf "$work"
  mkdir -p "$work"
  say "stock flow into $work (log: $out/flow.log)"
  # The flow repairs the data outputs' hold to 0.1 ns beyond the SDC's, so that the reading below
  # keeps the driver_slack row's 0.1 ns; the flow's own parasitics at the fast corner read about
  # 0.05 ns more than the reading's.
  if ! (cd "$work" && NUNCAL_OUTPUT_HOLD_EXTRA=0.1 make -f "$FLOW_HOME/Makefile" \
          DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish) > "$out/flow.log" 2>&1; then
    tail -30 "$out/flow.log" >&2
    fail "the flow stopped; see $out/flow.log"
  fi
fi
for file in 6_final.odb 6_final.v; do
  [ -s "$results/$file" ] || fail "the flow left no $file"
done

readout() { python3 "$root/flow/reports.py" "$@" || fail "flow/reports.py $1 $2"; }

# ------------------------------------------------------------------ router and clock gate
violations=$(readout violations "$logs/5_2_route.log" "$reports/5_route_drc.rpt")
readout clock_gate "$results/6_final.v" "$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib" > /dev/null
say "one sg13g2_lgcp_1 and no latch cell in the routed netlist"

# ------------------------------------------------------------------ own reading
# Parasitics as signoff extracts them: the kit's reference rules with the LEF's cut
# resistances, capacitance scaled by 1.12 at the slow corner and 0.88 at the fast one.
reading=$out/reading
rm -rf "$reading"
mkdir -p "$reading"
export NUNCAL_ODB=$results/6_final.odb
export NUNCAL_RULES=$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
NUNCAL_CUTS=$(python3 - "$platform/lef/sg13g2_tech.lef" <<'EOF'
import re, sys
text = re.sub(r"#.*", "", open(sys.argv[1]).read())
cuts = []
for name, body in re.findall(r"^\s*LAYER\s+(\w+)\s*\n(.*?)^\s*END\s+\1\b", text, re.M | re.S):
    ohms = re.search(r"^\s*RESISTANCE\s+([\d.eE+-]+)\s*;", body, re.M)
    if re.search(r"^\s*TYPE\s+CUT\s*;", body, re.M) and ohms:
        cuts.append(f"{name} {ohms.group(1)}")
if not cuts:
    sys.exit("no cut layer with a resistance")
print(" ".join(cuts))
EOF
) || fail "no cut resistances in the technology LEF"
export NUNCAL_CUTS

session() {  # session TASK LOG: one openroad run of flow/reading.tcl
  NUNCAL_TASK=$1 openroad -exit -no_init -no_splash -threads 2 "$root/flow/reading.tcl" > "$2" 2>&1 \
    || fail "openroad $1 stopped; see $2"
}

NUNCAL_SPEF=$reading/nominal.spef session extract "$reading/extract.log"
found=$(readout tagged "$reading/extract.log" extracted cells cell_area_um2 core_area_um2 die_area_um2)
read -r _ cells area core die <<< "$found"
say "${cells%.*} cells of ${area} um^2 in a core of ${core} um^2 (die ${die} um^2)"
python3 - "$reading" <<'EOF' || fail "no parasitics for the corners"
import re, sys
from pathlib import Path
folder = Path(sys.argv[1])
text = (folder / "nominal.spef").read_text()
if "*D_NET" not in text or "*C_UNIT 1 PF" not in text:
    sys.exit("extraction found no routed net")
if re.search(r"^\*\d+ \S*[^\\\s]/", text[:text.index("*D_NET")], re.M):
    # The layout is flat, so a slash is part of a name, not a level of hierarchy.
    text = text.replace("*DIVIDER /", "*DIVIDER |", 1)
for corner, scale in (("slow", 1.12), ("fast", 0.88), ("typical", 1.0)):
    (folder / f"{corner}.spef").write_text(text.replace("*C_UNIT 1 PF", f"*C_UNIT {scale} PF", 1))
EOF

export NUNCAL_LIB NUNCAL_SPEF
declare -A slack
drivers=()
interface=()
data_ports=("data["{0..9}"]")
for corner in slow fast; do
  case $corner in
    slow) NUNCAL_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) NUNCAL_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$reading/timing_$corner.log
  NUNCAL_CORNER=$corner NUNCAL_SPEF=$reading/$corner.spef session timing "$log"
  found=$(readout tagged "$log" setup_ns hold_ns driver_setup_ns driver_hold_ns)
  read -r setup hold driver_setup driver_hold <<< "$found"
  slack[$corner]=$(python3 -c "print(round(min($setup, $hold), 4))")
  drivers+=("$driver_setup" "$driver_hold")
  say "$corner corner: setup slack $setup ns, hold slack $hold ns; at the drivers $driver_setup and $driver_hold ns"

  # Interface at the pins, from the rising edge at the CLK pin. Over the paths from each group,
  # setup = period - (arrival + setup slack) and hold = arrival - hold slack (flow/reports.py).
  found=$(readout window "$log" "${data_ports[@]}")
  read -r data_setup data_hold <<< "$found"
  found=$(readout window "$log" scan_en scan_in)
  read -r scan_setup scan_hold <<< "$found"
  found=$(readout output "$log" scan_out)
  read -r scan_out_max scan_out_min <<< "$found"
  interface+=("data_setup_${corner}_ns = $data_setup" "data_hold_${corner}_ns = $data_hold"
              "scan_setup_${corner}_ns = $scan_setup" "scan_hold_${corner}_ns = $scan_hold")
  case $corner in
    slow) interface+=("scan_out_max_slow_ns = $scan_out_max") ;;
    fast) interface+=("scan_out_min_fast_ns = $scan_out_min") ;;
  esac
  interface+=("driver_setup_${corner}_ns = $driver_setup" "driver_hold_${corner}_ns = $driver_hold")
  say "$corner corner at the pins: DATA setup $data_setup ns and hold $data_hold ns, SCAN_EN and SCAN_IN" \
      "setup $scan_setup ns and hold $scan_hold ns, SCAN_OUT $scan_out_min to $scan_out_max ns"
done
driver_slack=$(IFS=,; python3 -c "print(round(min(${drivers[*]}), 4))")

# Power in normal mode: DATA at random (0.5 transitions per bit and cycle), the gate closed
NUNCAL_CORNER=typical NUNCAL_LIB=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib NUNCAL_SPEF=$reading/typical.spef \
  NUNCAL_ACTIVITY=0.5 NUNCAL_POWER_JSON=$reading/power.json session power "$reading/power.log"
held=$(readout tagged "$reading/power.log" held_registers)
power=$(readout power_mw "$reading/power.json")
say "power at typical: ${held%.*} registers held behind the clock gate"

end=$(date +%s)
times > "$reading/times.txt"   # this shell, then its children: user and system CPU
cpu=$(tail -1 "$reading/times.txt")
{
  echo "cells ${cells%.*}"
  echo "cell_area_um2 $area"
  echo "core_area_um2 $core"
  echo "die_area_um2 $die"
  echo "wall_s $((end - start))"
  echo "cpu_user_sys $cpu"
} > "$out/summary.txt"
say "$(tr '\n' ';' < "$out/summary.txt")"

echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "driver_slack_ns = $driver_slack"
echo "route_violations = $violations"
echo "power_mw = $(python3 -c "print(round($power, 4))")"
printf '%s\n' "${interface[@]}"
