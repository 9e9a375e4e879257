#!/usr/bin/env bash
# ==============================================================================
# crossed.sh  -  one bench at one crossed corner, recorded
# ==============================================================================
# Usage: tools/crossed.sh BENCH CORNER
# Writes runs/crossed/BENCH_CORNER.txt and keeps the run folder in
# build/crossed/BENCH_CORNER. The exit code is signoff's.

set -u

bench=$1
corner=$2
config=corners/crossed.toml
out=build/crossed/${bench}_${corner}
run=$out/spec/$bench/$corner
record=runs/crossed/${bench}_${corner}.txt

# the pump's mismatch samples are a row of their own in CI
extra=""
if [ "$bench" = cp ]; then
  extra=" --samples 0"
fi

# rows with points of their own (pdgain's tt range, demux at 105 C) would also
# run those points at this corner under --corner, so the corner's own point is named
point=$(python3 tools/corner_point.py "$config" "$corner") || exit 2
read -r temp vdd <<< "$point"
extra="$extra --at temp=$temp --at vdd=$vdd"

command="signoff sim $config $bench --corner $corner -j 2 --out $out$extra"
mkdir -p runs/crossed build/crossed
log=$(mktemp)
timing=$(mktemp)

# CPU of signoff and of every ngspice and post process below it
/usr/bin/time -o "$timing" -f "%U %S %e" $command > "$log" 2>&1
status=$?
read -r user system wall < <(tail -n 1 "$timing")
run=$(ls -d "$out/spec/$bench/${corner}_temp_"* 2>/dev/null | head -n 1)
cpu=$(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.1f", u + s }')

{
  echo "command: $command"
  echo "exit:    $status"
  echo "cpu_s:   $cpu"
  echo "wall_s:  $wall"
  echo "source:  schematic"

  # figures as the bench and its post script print them
  echo
  echo "## figures"
  cat "$run/run.log" "$run/post.log" 2>/dev/null | grep -E '^[A-Za-z0-9_]+ = [^ ]+$'

  # per-point lines of the phase sweeps
  if grep -qE '^(sweep lead|phase .* at the pins)' "$run/run.log" 2>/dev/null; then
    echo
    echo "## sweep"
    grep -E '^(sweep lead|phase .* at the pins)' "$run/run.log"
  fi

  echo
  echo "## signoff"
  cat "$log"

  if [ "$(wc -l < "$out/spec/table.md" 2>/dev/null || echo 0)" -gt 2 ]; then
    echo
    echo "## rows"
    cat "$out/spec/table.md"
  fi
} > "$record"

rm -f "$log" "$timing"
echo "$bench $corner: exit $status, $cpu CPU s"
exit $status
