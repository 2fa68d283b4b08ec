#!/bin/bash
# Channel bench: trace loss at 1 GHz and the impedance at the controller pad after a test edge.
set -euo pipefail
root=$(pwd)
run=${SIGNOFF_DIR:?chan.sh runs under signoff (SIGNOFF_DIR is unset)}
measure=$root/measure/build/sucal_measure
make -s -C "$root/measure" >&2
test -x "$measure" || { echo "measurement program missing: $measure" >&2; exit 1; }
cd "$run"

# The decks hold no kit device. The test edge is 1.2 V, the typical supply.
for deck in chan_loss chan_target; do
  { echo "$deck"; echo ".param vdd=1.2"
    sed -e '1d' -e "s#^\.include channel/#.include $root/channel/#" "$root/benches/$deck.sp"; } > "$deck.sp"
  ngspice -b "$deck.sp" > "$deck.log" 2>&1 || { echo "ngspice failed on $deck, see $run/$deck.log" >&2; exit 1; }
done

for line in short long; do
  "$measure" loss "chan_loss_$line.txt" --src "v(src_$line)" --out "v(out_$line)" --freq 1e9 --prefix "$line"
  "$measure" impedance "chan_target_$line.txt" --src "v(src_$line)" --node "v(pad_$line)" --r 50 \
    --at 200p,250p,300p --prefix "$line"
done
