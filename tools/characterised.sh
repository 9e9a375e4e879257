#!/usr/bin/env bash
# ==============================================================================
# characterised.sh  -  the characterise bench at one corner, for the build
# ==============================================================================
# tools/characterised.sh CORNER:[TEMP:VDD]
# Runs the characterise bench under signoff at CORNER, or at TEMP and VDD of
# it, and copies its parameter file to build/characterised/NAME.params and its
# printed figures to NAME.txt. Exits non-zero, with the bench's output, when the
# bench fails or leaves no parameter file.
set -euo pipefail
point=$1
corner=${point%%:*}
rest=${point#*:}
at=()
name=$corner
if [ -n "$rest" ]; then
  temp=${rest%%:*}
  vdd=${rest#*:}
  at=(--at "temp=$temp" --at "vdd=$vdd")
  name=${corner}_temp_${temp}_vdd_${vdd}
fi
out=build/sim/characterised/$name
if ! ${SIGNOFF:-signoff} sim signoff/incleva.toml characterise --corner "$corner" "${at[@]}" -j 1 --out "$out" \
     > "$out.txt" 2>&1; then
  cat "$out.txt" >&2
  echo "characterised: the characterise bench failed at $name" >&2
  exit 1
fi
params=$(find "$out/spec/characterise" -name model.params | sort)
count=$(echo "$params" | grep -c . || true)
if [ "$count" -ne 1 ]; then
  echo "characterised: the characterise bench at $name left $count model.params under $out, not one" >&2
  exit 1
fi
cp "$params" "build/characterised/$name.params"
cp "$out.txt" "build/characterised/$name.txt"
cpu=$(grep -h '^cpu_seconds = ' "$(dirname "$params")/command.log" | tail -1)
echo "characterised: $name, ${cpu#cpu_seconds = } CPU s"
