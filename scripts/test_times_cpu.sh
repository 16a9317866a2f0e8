#!/bin/sh
# scripts/times_cpu.sh on a known times text and on garbled ones
script=$(dirname "$0")/times_cpu.sh
dir=$(mktemp -d)
trap 'rm -rf "$dir"' EXIT
failed=0

check() {
  printf '%s' "$2" > "$dir/times.txt"
  got=$(sh "$script" "$dir/times.txt" 2>/dev/null); status=$?
  if [ "$1" = fail ]; then
    [ $status -ne 0 ] || { echo "times-test: accepted '$2' as $got"; failed=1; }
  else
    [ $status -eq 0 ] && [ "$got" = "$1" ] || { echo "times-test: '$2' gave '$got' (exit $status), expected $1"; failed=1; }
  fi
}

check 4033.70 '0m0.412s 0m0.090s
62m1.250s 5m12.450s
'
check 0.00 '0m0.000s 0m0.000s
0m0.000s 0m0.000s
'
check 120.50 '0m1.5s 0m0s
2m0s 0m0.50s
'
check fail ''
check fail '0m0.412s 0m0.090s
'
check fail '0m0.412s 0m0.090s
62m1.250s
'
check fail '0m0.412s 0m0.090s
62:01.25 5m12.450s
'
check fail '0m0.412s 0m0.090s
62m1.250s 5m12.450s
1m0s 0m0s
'
check fail 'real 1m0s
user 0m1s
'
sh "$script" "$dir/missing.txt" 2>/dev/null && { echo "times-test: a missing file passed"; failed=1; }

[ $failed -eq 0 ] && echo "times-test: passed"
exit $failed
