#!/usr/bin/env bash
# The reset test of kutani_logic at gate level: the routed netlist (flow/run's 6_final.v) with the kit's
# sky130_fd_sc_hd Verilog models in Icarus (functional models, each flip-flop 0.1 ns from clock to Q so
# that no register races the zero-delay clock tree). Bench: tests/rtl/logic_reset_gl_tb.sv, its port
# block written here from the netlist's own port list.
# Usage: bash tests/rtl/run_logic_reset_gl.sh NETLIST
# Prints the bench's lines, the last one "reset_unknowns = N". Exit status 0 when the test ran to its end
# and N is 0; 1 when any output was unknown, or it could not compile or run, or ended early.
set -u -o pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
iverilog="${IVERILOG:-iverilog}"
vvp="${VVP:-vvp}"
[ $# -eq 1 ] || { echo "reset_gl: usage: run_logic_reset_gl.sh NETLIST"; exit 1; }
net="$1"
[ -s "$net" ] || { echo "reset_gl: no netlist at $net"; exit 1; }
cells="${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
for f in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
  [ -s "$f" ] || { echo "reset_gl: the kit's cell models are not at $f (PDK_ROOT)"; exit 1; }
done

work="$(mktemp -d /tmp/logic_reset_gl.XXXXXX)" || { echo "reset_gl: no scratch directory"; exit 1; }
trap 'rm -rf "$work"' EXIT

# The top module's port declarations: "input|output [msb:lsb] name;" between its header and endmodule.
awk '/^module kutani_logic[ (]/{f=1} f&&/^endmodule/{exit} f' "$net" \
  | sed -n -E 's/^[[:space:]]*(input|output)[[:space:]]*(\[[0-9]+:[0-9]+\])?[[:space:]]*([A-Za-z_][A-Za-z0-9_]*)[[:space:]]*;.*$/\1 \2 \3/p' \
  > "$work/ports.txt"
[ -s "$work/ports.txt" ] || { echo "reset_gl: no module kutani_logic with ports in $net"; exit 1; }

# The bench drives these inputs; any other input would be left floating, so it stops the test.
driven=" clk_div clk_dac clk_ref rst_n standby we addr wdata "
conn="" outs="" names="" decl="" nb=0
while read -r dir range name; do
  if [ -z "$name" ]; then name="$range"; range=""; fi
  conn="$conn, .$name($name)"
  if [ "$dir" = input ]; then
    case "$driven" in *" $name "*) ;; *) echo "reset_gl: input $name is not driven by the bench"; exit 1;; esac
    continue
  fi
  width=1
  if [ -n "$range" ]; then
    msb="${range#[}"; msb="${msb%%:*}"; lsb="${range##*:}"; lsb="${lsb%]}"
    width=$(( msb > lsb ? msb - lsb + 1 : lsb - msb + 1 ))
  fi
  decl="$decl  logic $range $name;"$'\n'
  outs="$outs, $name"; names="$names $name"; nb=$(( nb + width ))
done < "$work/ports.txt"
grep -q "^output  *div_rst_n$" "$work/ports.txt" || { echo "reset_gl: the netlist has no output div_rst_n"; exit 1; }
{
  echo "// Written by tests/rtl/run_logic_reset_gl.sh from the ports of $net"
  printf '%s' "$decl"
  echo "  kutani_logic dut (${conn#, });"
  echo "  localparam int NB = $nb;"
  echo "  localparam string OUT_ORDER = \"${names# }\";"
  echo "  logic [NB-1:0] outs;"
  echo "  assign outs = {${outs#, }};"
} > "$work/gl_ports.svh"

if ! "$iverilog" -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.1' -I"$work" -I"$here" -o "$work/reset_gl.vvp" \
     "$here/logic_reset_gl_tb.sv" "$net" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
     2> "$work/compile.log"; then
  grep -v -i "warning" "$work/compile.log" | head -n 30
  echo "reset_gl: compile failed"
  exit 1
fi
"$vvp" -n "$work/reset_gl.vvp" | grep -v ': \$finish called' | tee "$work/run.log"
status=${PIPESTATUS[0]}
if [ "$status" -ne 0 ]; then
  echo "reset_gl: simulator exited with status $status"
  exit 1
fi
last="$(tail -n 1 "$work/run.log")"
if ! printf '%s\n' "$last" | grep -Eq '^reset_unknowns = [0-9]+$'; then
  echo "reset_gl: the test ended before its summary"
  exit 1
fi
[ "$last" = "reset_unknowns = 0" ] || exit 1
exit 0
