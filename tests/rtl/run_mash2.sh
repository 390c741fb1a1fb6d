#!/usr/bin/env bash
# Compiles and runs the self-checking bench of kutani_mash2 in Icarus Verilog.
# Exit status 0 only when the bench ran to its end and its last line reads "mash2: N checks, 0 failures".
# MASH2_RTL names another copy of the RTL to test in place of rtl/kutani_mash2.sv.
set -u -o pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/../.." && pwd)"
rtl="${MASH2_RTL:-$root/rtl/kutani_mash2.sv}"
iverilog="${IVERILOG:-iverilog}"
vvp="${VVP:-vvp}"

work="$(mktemp -d "${TMPDIR:-/tmp}/mash2.XXXXXX")" || { echo "mash2: no scratch directory"; exit 1; }
trap 'rm -rf "$work"' EXIT

if ! "$iverilog" -g2012 -Wall -o "$work/mash2_tb.vvp" \
       "$here/mash2_tb.sv" "$here/mash2_ref.sv" "$rtl" 2> "$work/compile.log"; then
  cat "$work/compile.log"
  echo "mash2: compile failed"
  exit 1
fi
grep -v '^\s*$' "$work/compile.log" || true

"$vvp" -n "$work/mash2_tb.vvp" | grep -v ': \$finish called' | tee "$work/run.log"
status=${PIPESTATUS[0]}

last="$(tail -n 1 "$work/run.log")"
if [ "$status" -ne 0 ]; then
  echo "mash2: simulator exited with status $status"
  exit 1
fi
if ! [[ "$last" =~ ^mash2:\ [0-9]+\ checks,\ 0\ failures$ ]]; then
  [[ "$last" =~ ^mash2:\ [0-9]+\ checks,\ [0-9]+\ failures$ ]] || echo "mash2: the bench ended before its summary"
  exit 1
fi
exit 0
