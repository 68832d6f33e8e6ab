#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
bench=$root/bench/review
build=$root/build/review

cd "$root"
signoff extract signoff/tunedslice.toml FA_MIRROR --to build/review/extracted >&2
# the decks connect to the adder by port order
if ! grep -qx '\.subckt FA_MIRROR A X Y CI S CO VDD VSS' build/review/extracted/FA_MIRROR.spice; then
  echo "run.sh: extracted FA_MIRROR lacks the expected port order" >&2
  exit 1
fi

# one folder and one ngspice process per case, run side by side
declare -A expected=([case1]=44 [case2]=72 [case3]=34)
declare -A process
for case in case1 case2 case3; do
  folder=$build/$case
  rm -rf "$folder"
  mkdir -p "$folder"
  cp "$root/bench/spiceinit" "$folder/.spiceinit"
  cp "$bench/$case.sp" "$folder/"
  (cd "$folder" && exec ngspice -b "$case.sp" > log 2>&1) &
  process[$case]=$!
done

status=0
for case in case1 case2 case3; do
  folder=$build/$case
  if ! wait "${process[$case]}"; then
    echo "run.sh: ngspice failed on $case, see $folder/log" >&2
    status=1
    continue
  fi
  # ngspice reports a failed measure or analysis without changing its exit code
  if grep -qiE 'failed|error|aborted|checkvalid' "$folder/log"; then
    grep -iE 'failed|error|aborted|checkvalid' "$folder/log" | head -5 >&2 || true
    echo "run.sh: $case reported a failure, see $folder/log" >&2
    status=1
    continue
  fi
  found=$(grep -c '^case [0-9]: ' "$folder/log" || true)
  if [ "$found" -ne "${expected[$case]}" ]; then
    echo "run.sh: $case printed $found figures, expected ${expected[$case]}" >&2
    status=1
    continue
  fi
  grep '^case [0-9]: ' "$folder/log" | awk -F' = ' '
    {
      split($2, field, " ")
      value = field[1]
      unit = substr($2, length(value) + 2)
      if (value !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "run.sh: not a number: " $0 > "/dev/stderr"; bad = 1; next }
      if (unit == "ps") value = sprintf("%.1f", value)
      else if (unit == "ns" || unit == "%") value = sprintf("%.2f", value)
      else if (unit == "V") value = sprintf("%.4f", value)
      else value = sprintf("%d", value)
      if (value ~ /^-0(\.0*)?$/) value = substr(value, 2)
      print $1 " = " value " " unit
    }
    END { exit bad }' || status=1
done
exit "$status"
