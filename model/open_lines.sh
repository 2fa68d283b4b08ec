#!/bin/bash
# Runs model/decks/open_line.sp at one signoff corner on the schematic, one load a run, and writes
# tests/cases/open_lines_CORNER/LOAD.txt for the logic bench's short-line sweep. The corner header
# is written as signoff sim writes it for the corners of signoff/sucal.limits.toml.
# usage: model/open_lines.sh tt|slow|fast RUN_FOLDER
set -euo pipefail

corner=${1:?usage: open_lines.sh tt|slow|fast RUN_FOLDER}
run=${2:?usage: open_lines.sh tt|slow|fast RUN_FOLDER}
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/bench.sh"

# CORNER
case "$corner" in
  tt)   mos=tt; passive=typ; vdd=1.2;  temp=27 ;;
  slow) mos=ss; passive=wcs; vdd=1.14; temp=125 ;;
  fast) mos=ff; passive=bcs; vdd=1.26; temp=-40 ;;
  *) echo "corner must be tt, slow or fast, not '$corner'" >&2; exit 2 ;;
esac
mkdir -p "$run"
run=$(cd "$run" && pwd)
target=$root/tests/cases/open_lines_$corner
cd "$run"
corner_header "run at $corner, $vdd V, $temp C" "$mos" "$passive" "$vdd" "$temp" > corner.spice
spiceinit "setcs sourcepath = ( \$sourcepath '$root' )"

# LOADS
# Open lines of the long channel's trace (1 mm segments) behind the pad and the controller
# package, and a lumped load at the package's end
load_text() {  # name
  echo "* $1"
  echo ".subckt load pad vss"
  echo "Cpad pad vss 200f"
  echo "Xcontroller pad t0 vss controller_package"
  case $1 in
    open_*mm)
      local count=${1#open_}
      count=${count%mm}
      for ((segment = 1; segment <= count; segment++)); do
        echo "Xt$segment t$((segment - 1)) t$segment vss segment_long"
      done ;;
    lumped_6pf) echo "Cload t0 vss 6p" ;;
  esac
  echo ".ends"
}

loads="$(for ((length = 10; length <= 30; length++)); do echo -n "open_${length}mm "; done)lumped_6pf"
mkdir -p "$target"
for load in $loads; do
  mkdir -p "$load"
  cp .spiceinit corner.spice "$load/"
  load_text "$load" > "$load/load.spice"
  ( cd "$load" && spice "$root/model/decks/open_line.sp" run.log )
  grep -q "^failed measure" "$load/line_load.txt" && { echo "$load: the run ends before the last row" >&2; exit 1; }
  { echo "# line of $load at the $corner corner, open_line.sp on the schematic by model/open_lines.sh ($(date -u +%F))"
    sed "s/^channel = load\$/channel = $load/" "$load/line_load.txt"; } > "$target/$load.txt"
done
echo "tests/cases/open_lines_$corner written from $run" >&2
