#!/bin/sh
# cpu_s of a deck bench: the elapsed time of the whole ngspice run, which the deck's closing
# "rusage totalcputime" writes to run.log. ngspice runs on one thread, so this bounds its CPU
# time from above and equals it on a core of its own. The analysis time that ngspice also
# reports restarts at every reset, so it would under-count decks that loop.
log="${SIGNOFF_DIR:-.}/run.log"
[ -r "$log" ] || { echo "cpu_s: no run.log in ${SIGNOFF_DIR:-.}" >&2; exit 1; }
awk -F'= *' '/^Total elapsed time \(seconds\)/ { t = $2 + 0; found = 1 }
  END { if (!found) { print "cpu_s: no elapsed time in run.log (the deck must end with rusage totalcputime)" > "/dev/stderr"; exit 1 }
        printf "cpu_s = %.3f\n", t }' "$log"
