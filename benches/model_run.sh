#!/bin/bash
# The model bench's block runs and link model, shared by the model bench and every bench that
# needs the logic's codes.
# usage: model_run.sh NETLIST -> prints the folder that holds codes_long.txt, codes_short.txt
#        model_run.sh --figures -> the model bench: the run of SIGNOFF_NETLIST, and its figures
set -euo pipefail

usage="usage: model_run.sh NETLIST | --figures"
netlist=${1:?$usage}
figures=""
if [ "$netlist" = --figures ]; then
  figures=1
  netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is unset}
fi
root=$(pwd)
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is unset}

# The model, lane and cal benches of one corner would each repeat the same block runs and model,
# which cost about 9 CPU minutes. The run is kept under the hash of the cells (less their comment
# lines, which name the bench), the corner header, the model's sources and decks and the levels
# and channel that the decks include, and a second bench takes it once the first has finished.
# A planted fault in a leaf or a level makes its own run, even where signoff's copy of the
# project carries the store of earlier runs.
store=$root/build/model_runs
mkdir -p "$store"
key=$( { grep -v '^\*' "$netlist"; cat "$header"; cat benches/model.sh model/decks/*.sp model/src/* rtl/*.sv \
  netlists/*.sp channel/channel.sp; } |
  sha256sum | cut -c1-16)
folder=$store/$key

(
  flock 9
  if [ ! -f "$folder/done" ]; then
    rm -rf "$folder"
    mkdir -p "$folder"
    SIGNOFF_DIR=$folder SIGNOFF_NETLIST=$netlist bash benches/model.sh > "$folder/figures.txt" 2> "$folder/messages.txt" || {
      echo "the model bench failed, see $folder/messages.txt" >&2; tail -n 20 "$folder/messages.txt" >&2; exit 1; }
    touch "$folder/done"
  fi
) 9> "$folder.lock"
if [ -n "$figures" ]; then
  echo "block runs and model in $folder" >&2
  cat "$folder/messages.txt" >&2
  cat "$folder/figures.txt"
else
  echo "$folder"
fi
