#!/usr/bin/env bash
# Brown-out delay against the collapse time constant, on the schematic or the
# drawn blocks that signoff/thorac.toml names. Prints a Markdown table.
set -euo pipefail
cd "$(dirname "$0")/.."

config=signoff/thorac.toml
taus="0.001,0.0002,5e-05,2.5e-05,1e-05"
out=build/brownout

echo "| Corner | V_sd (V) | 1 ms | 200 us | 50 us | 25 us | 10 us |"
echo "|---|---|---|---|---|---|---|"
for corner in tt ss_cold ff_hot; do
    vsd=$(signoff sim $config shutdown --corner $corner --samples 0 --out $out/shutdown |
          sed -n "s/^shutdown $corner: vsd=\([0-9.]*\).*/\1/p")
    [ -n "$vsd" ] || { echo "no V_sd at $corner" >&2; exit 1; }
    # rows that want three cycles miss here, so the runs are checked one by one below
    signoff sim $config collapse --corner $corner --at cycles=1 --at tau=$taus --samples 0 -j 5 \
        --out $out/collapse > /dev/null || true
    row="| $corner | $vsd |"
    for tau in ${taus//,/ }; do
        run=$out/collapse/spec/collapse/${corner}_cycles_1.0_tau_${tau}
        [ -f "$run/collapse.txt" ] || { echo "no run for tau=$tau at $corner" >&2; exit 1; }
        # a collapse that outruns the brown-out path is recorded as such
        figures=$(python3 -m thorac.measure collapse --dir "$run" --vsd "$vsd" 2>&1 || true)
        delay=$(sed -n 's/^delay_us = //p' <<< "$figures")
        if [ -n "$delay" ]; then
            row="$row $delay us |"
        elif grep -q "enable is not low at 0.25 V" <<< "$figures"; then
            row="$row EN high at 0.25 V |"
        else
            echo "tau=$tau at $corner: $figures" >&2
            exit 1
        fi
    done
    echo "$row"
done
