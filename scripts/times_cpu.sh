#!/bin/sh
# CPU seconds of the children in a saved `times` text: user plus system of its second line
[ $# -eq 1 ] && [ -r "$1" ] || { echo "times_cpu: usage: times_cpu.sh FILE (a readable 'times' output)" >&2; exit 1; }
awk '
  function seconds(field,  minutes) {
    minutes = field; sub(/m.*/, "", minutes)
    sub(/^[0-9]+m/, "", field); sub(/s$/, "", field)
    return 60 * minutes + field
  }
  $0 !~ /^[0-9]+m[0-9]+(\.[0-9]+)?s [0-9]+m[0-9]+(\.[0-9]+)?s$/ { bad = 1; exit }
  NR == 2 { total = seconds($1) + seconds($2) }
  END {
    if (bad || NR != 2) { print "times_cpu: not the two lines of a times output" > "/dev/stderr"; exit 1 }
    printf "%.2f\n", total
  }' "$1"
