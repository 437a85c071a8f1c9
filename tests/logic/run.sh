#!/usr/bin/env bash
# Compile and run every logic testbench with Icarus, then check synthesis with Yosys
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=$(mktemp -d "${TMPDIR:-/tmp}/nuncal_logic.XXXXXX")

passed=0
failed=0

pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }
trace_verdict() {
  if [ $trace_errors -eq 0 ]; then pass "$1"; else fail "$1" "$trace_errors trace errors"; fi
}

# expect COUNT PATTERN LOG: exactly COUNT lines of LOG match
trace_errors=0
expect() {
  local count
  count=$(grep -cE "$2" "$3")
  if [ "$count" -ne "$1" ]; then
    echo "trace: $count lines of $(basename "$3") match '$2', expected $1"
    trace_errors=$((trace_errors + 1))
  fi
}

# The synthesisable RTL, without the cosimulation wrapper
rtl=()
for file in "$root"/rtl/*.sv; do
  [ "$(basename "$file")" = nuncal_logic_cosim.sv ] || rtl+=("$file")
done

for tool in iverilog vvp yosys; do
  command -v "$tool" >/dev/null || { fail "$tool" "not installed"; }
done

for bench in "$here"/test_*.sv; do
  name=$(basename "$bench" .sv)
  sources=("$bench" "$here/comparator_standin.sv")
  case "$name" in test_cosim_*) sources+=("$root/rtl/nuncal_logic_cosim.sv") ;; esac
  sources+=("${rtl[@]}")

  # The testbench comes first so that its timescale covers the RTL
  if ! iverilog -g2012 -I "$here" -I "$root/benches" -o "$work/$name.vvp" "${sources[@]}" > "$work/$name.compile.log" 2>&1; then
    fail "$name" "compile error"
    grep -v "sorry: constant selects" "$work/$name.compile.log"
    continue
  fi
  plusargs=()
  [ "$name" = test_cosim_preset ] && plusargs=("+table_words+$root/tests/cases/logic/table_words.txt")
  vvp -n "$work/$name.vvp" "${plusargs[@]}" > "$work/$name.log" 2>&1
  status=$?
  grep -E "^(FAIL|unknown_outputs|normal mode|mean carry step)" "$work/$name.log"
  result=$(grep -E "^RESULT $name failures=" "$work/$name.log" | tail -n 1)
  if [ $status -ne 0 ]; then
    fail "$name" "vvp exit $status"
  elif [ -z "$result" ]; then
    fail "$name" "no result line"
  elif [ "$result" != "RESULT $name failures=0" ]; then
    fail "$name" "${result#RESULT $name }"
  else
    pass "$name"
  fi

  # The trace of the one trim through the wrapper
  if [ "$name" = test_cosim_wrapper ]; then
    trace_errors=0
    log="$work/$name.log"
    expect 1 '^nuncal_trim: start time_ps=[0-9]+$' "$log"
    expect 1 '^nuncal_trim: search unit=1 chop=1 code=[0-9]+$' "$log"
    expect 16 '^nuncal_trim: search unit=([1-9]|1[0-5]) chop=0 code=[0-9]+$' "$log"
    expect 2 '^nuncal_trim: search unit=1 chop=0 code=[0-9]+$' "$log"
    expect 1 '^nuncal_trim: offset_x2=-?[0-9]+ sum=[0-9]+ mean_x15=[0-9]+ carry_x30=-?[0-9]+$' "$log"
    expect 15 '^nuncal_trim: word k=([1-9]|1[0-5]) value=[0-9]+ clamped=[01]$' "$log"
    expect 1 '^nuncal_trim: done time_ps=[0-9]+ cycles=142 fault=0$' "$log"
    expect 1 '^nuncal_table: sweep time_ps=[0-9]+ words( 64){15}$' "$log"
    trace_verdict "$name trace"
  fi

  # The preset's table lines, then files that must be refused and leave the reset table
  if [ "$name" = test_cosim_preset ]; then
    trace_errors=0
    log="$work/$name.log"
    expect 1 '^nuncal_table: preset from .*/table_words.txt$' "$log"
    expect 0 '^nuncal_table: error' "$log"
    expect 2 '^nuncal_table: sweep time_ps=[0-9]+ words 70 58 64 127 1 99 64 63 65 12 80 64 100 33 64$' "$log"
    for bad in short zero missing; do
      log="$work/$name.$bad.log"
      vvp -n "$work/$name.vvp" "+table_words+$root/tests/cases/logic/table_words_$bad.txt" +expect_reset > "$log" 2>&1
      expect 1 '^nuncal_table: error' "$log"
      expect 0 '^nuncal_table: preset' "$log"
      expect 2 '^nuncal_table: sweep time_ps=[0-9]+ words( 64){15}$' "$log"
      expect 1 "^RESULT $name failures=0$" "$log"
    done
    trace_verdict "$name table lines"
  fi
done

# Synthesis: no error and no latch but the clock gate's own
if (cd "$root" && yosys -p "read_slang rtl/*.sv; synth -top nuncal_logic; stat") > "$work/yosys.log" 2>&1; then
  latches=$(awk '/\$_DLATCH/ { count = $1 } END { print count + 0 }' "$work/yosys.log")
  flops=$(sed -n '/^3\. Printing statistics/,$p' "$work/yosys.log" | awk '/\$_(S?DFF|DFFE|SDFF)/ { sum += $1 } END { print sum + 0 }')
  cells=$(sed -n '/^3\. Printing statistics/,$p' "$work/yosys.log" | awk '$2 == "cells" { print $1; exit }')
  echo "synthesis: cells = $cells, flops = $flops, latches = $latches"
  if [ "$latches" -eq 1 ]; then
    pass synthesis
  else
    fail synthesis "$latches latches"
  fi
else
  fail synthesis "yosys error, see $work/yosys.log"
fi

if [ $failed -eq 0 ]; then
  rm -rf "$work"
else
  echo "logs in $work"
fi
echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
