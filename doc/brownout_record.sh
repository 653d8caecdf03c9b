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
    signoff sim $config collapse --corner $corner --at cycles=1 --at tau=$taus --samples 0 -j 5 \
        --out $out/collapse > /dev/null
    row="| $corner | $vsd |"
    for tau in ${taus//,/ }; do
        run=$out/collapse/spec/collapse/${corner}_cycles_1.0_tau_${tau}
        [ -d "$run" ] || run=""
        [ -n "$run" ] || { echo "no run for tau=$tau at $corner" >&2; exit 1; }
        delay=$(python3 -m thorac.measure collapse --dir "$run" --vsd "$vsd" | sed -n 's/^delay_us = //p')
        [ -n "$delay" ] || { echo "no delay for tau=$tau at $corner" >&2; exit 1; }
        row="$row $delay us |"
    done
    echo "$row"
done
