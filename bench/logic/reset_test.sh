#!/bin/sh
# Icarus reset test of rx_logic, failing when it cannot run or finds unknown outputs
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/logic}
mkdir -p "$out" || exit 1

command -v iverilog >/dev/null 2>&1 || { echo "reset test: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null 2>&1 || { echo "reset test: vvp not found" >&2; exit 1; }

iverilog -g2012 -o "$out/tb_reset.vvp" "$root/bench/logic/tb_reset.sv" "$root"/rtl/*.sv || exit 1
vvp -n "$out/tb_reset.vvp" > "$out/reset.log" 2>&1
status=$?
cat "$out/reset.log"
[ "$status" -eq 0 ] || { echo "reset test: simulation exited with $status" >&2; exit 1; }

count=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
[ -n "$count" ] || { echo "reset test: no reset_unknowns line" >&2; exit 1; }
[ "$count" -eq 0 ] || exit 1
