#!/usr/bin/env bash
# Compiles and runs the reset test of kutani_logic (tests/rtl/logic_reset_tb.sv) in Icarus Verilog.
# Prints the bench's lines, the last one "reset_unknowns = N". Exit status 0 when the test ran to its
# end and printed that line (whatever N), 1 when it could not compile or run or ended early.
# LOGIC_RTL_DIR names another copy of rtl/ to test in its place.
set -u -o pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/../.." && pwd)"
rtl="${LOGIC_RTL_DIR:-$root/rtl}"
iverilog="${IVERILOG:-iverilog}"
vvp="${VVP:-vvp}"

work="$(mktemp -d "${TMPDIR:-/tmp}/logic_reset.XXXXXX")" || { echo "reset: no scratch directory"; exit 1; }
trap 'rm -rf "$work"' EXIT

shopt -s nullglob
srcs=("$rtl"/*.sv)
if [ ${#srcs[@]} -eq 0 ]; then
  echo "reset: no RTL in $rtl"
  exit 1
fi
if ! "$iverilog" -g2012 -I"$here" -o "$work/reset.vvp" "$here/logic_reset_tb.sv" "${srcs[@]}" 2> "$work/compile.log"; then
  cat "$work/compile.log"
  echo "reset: compile failed"
  exit 1
fi
"$vvp" -n "$work/reset.vvp" | grep -v ': \$finish called' | tee "$work/run.log"
status=${PIPESTATUS[0]}
if [ "$status" -ne 0 ]; then
  echo "reset: simulator exited with status $status"
  exit 1
fi
if ! tail -n 1 "$work/run.log" | grep -Eq '^reset_unknowns = [0-9]+$'; then
  echo "reset: the test ended before its summary"
  exit 1
fi
exit 0
