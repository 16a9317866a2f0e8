#!/bin/sh
# ngspice's total analysis time of the run just made, as the bench's cpu_s
log="${SIGNOFF_DIR:-.}/run.log"
[ -r "$log" ] || { echo "cpu_s: no run.log in ${SIGNOFF_DIR:-.}" >&2; exit 1; }
awk -F'= *' '/^Total analysis time \(seconds\)/ { t = $2 + 0; found = 1 }
  END { if (!found) { print "cpu_s: no analysis time in run.log (the deck must end with rusage time)" > "/dev/stderr"; exit 1 }
        printf "cpu_s = %.3f\n", t }' "$log"
