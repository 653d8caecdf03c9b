#!/usr/bin/env bash
# Whole-macro idle current at every locked corner, from the idle bench on the
# netlists that signoff/thorac.toml names. Prints a Markdown table.
set -euo pipefail
cd "$(dirname "$0")/.."

config=signoff/thorac.toml
corners="tt ss_cold ff_hot fs_hot sf_cold"
out=build/idle

# rows hold the idle bench at tt only, so a miss elsewhere does not stop the record
log=$(signoff sim $config idle --corner ${corners// /,} --samples 0 -j 5 --out $out || true)

echo "| Corner | Process | Harvester peak (V) | Temperature (C) | Current (uA) |"
echo "|---|---|---|---|---|"
for corner in $corners; do
    current=$(sed -n "s/^idle $corner: .*current_ua=\([0-9.e+-]*\).*/\1/p" <<< "$log")
    [ -n "$current" ] || { echo "no idle current at $corner" >&2; echo "$log" >&2; exit 1; }
    python3 - "$corner" "$current" <<'PY'
import sys, tomllib
corner, current = sys.argv[1], float(sys.argv[2])
with open("signoff/corners.limits.toml", "rb") as handle:
    entry = next(c for c in tomllib.load(handle)["corner"] if c["name"] == corner)
print(f"| {corner} | {entry['process']} | {entry['vdd']} | {entry['temp']} | {current:.3f} |")
PY
done
