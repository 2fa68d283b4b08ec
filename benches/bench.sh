# Shared pieces of the command benches, sourced by each of them.

spiceinit() {  # extra lines -> .spiceinit in the current folder: one thread and the kit's OSDI models
  local osdi file
  {
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    for osdi in psp103 psp103_nqs r3_cmc mosvar; do
      file=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/$osdi.osdi
      test -f "$file" || { echo "missing OSDI model $file" >&2; return 1; }
      echo "osdi $file"
    done
    [ $# -eq 0 ] || printf '%s\n' "$@"
  } > .spiceinit
}

spice() {  # deck log: one batch run, which fails on an ngspice error
  ngspice -b "$1" > "$2" 2>&1 || { echo "ngspice failed on $1, see $PWD/$2" >&2; tail -n 20 "$2" >&2; return 1; }
  # A singular matrix warned during gmin stepping is not an error when the stepping then completes
  # (KLU warns of it on the read FIFO's stacks); an analysis that fails says so.
  if grep -qiE "^error|fatal|singular matrix.*abort|simulation\(s\) aborted|doanalyses|timestep too small" "$2"; then
    echo "ngspice reported an error on $1, see $PWD/$2" >&2; return 1
  fi
}

figure() {  # name file: the last value printed as 'name = value' in file, or failure
  awk -v name="$1" '$1 == name && $2 == "=" { value = $3; found = 1 } END { if (found) print value; exit !found }' "$2"
}

corner_header() {  # title mos passive vdd temp -> a corner header on stdout, as signoff writes one
  local models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/models
  test -d "$models" || { echo "missing $models" >&2; return 1; }
  echo "* $1"
  echo ".lib $models/cornerMOSlv.lib mos_$2"
  echo ".lib $models/cornerMOShv.lib mos_$2"
  echo ".lib $models/cornerRES.lib res_$3"
  echo ".lib $models/cornerCAP.lib cap_$3"
  echo ".lib $models/cornerHBT.lib hbt_$3"
  echo ".lib $models/cornerDIO.lib dio_$2"
  echo ".include $models/sg13g2_bondpad.lib"
  echo ".option seed=1"
  echo ".temp $5"
  echo ".param vdd=$4"
}

join_pulse_runs() {  # dqs_pulse.txt of each code's run, lowest code first -> one file on stdout, or failure
  awk '
    FNR == NR && !/^[0-9]/ { print }
    /^[0-9]/ && NF == 2 { print; rows++; next }
    !/^(kind|vdd_v|temp_c) = / && $0 != "table min_width" && $0 != "code rx_width_s" { bad = 1 }
    END { exit bad || rows != ARGC - 1 }' "$@"
}

# ngspice puts a breakpoint on every corner of a pulse or pwl source and restarts with a tenth of
# the step after each, so a clock or a bit stream sets most time points of a long transient. As
# B sources the same waveforms set no breakpoints, and the error control places the steps.
unbroken_sources() {  # end: deck on stdin -> the deck with each pulse and pwl V source as a B source
  awk -v end="$1" -v CONVFMT=%.9g '
    function seconds(text,   value) {
      value = text
      if (sub(/[fF]$/, "", value)) return value * 1e-15
      if (sub(/[pP]$/, "", value)) return value * 1e-12
      if (sub(/[nN]$/, "", value)) return value * 1e-9
      if (value !~ /^[-+0-9.eE]+$/) { print "unbroken_sources: cannot read the time " text > "/dev/stderr"; bad = 1 }
      return value + 0
    }
    function flush(   head, kind, args, n, a, i, t, points, low, high, delay, rise, fall, width, period, fold) {
      if (pending == "") return
      split(pending, head, " ")
      kind = tolower(substr(pending, index(pending, head[4])))
      sub(/ *\(.*$/, "", kind)
      if (head[1] !~ /^[Vv]/ || (kind != "pwl" && kind != "pulse")) { print pending; pending = ""; return }
      args = substr(pending, index(pending, "(") + 1)
      sub(/\).*$/, "", args)
      n = split(args, a, " ")
      if (kind == "pwl") {
        if (n % 2 || n < 2) { print "unbroken_sources: odd pwl list in " head[1] > "/dev/stderr"; bad = 1 }
        points = "-1," a[2]
        for (i = 1; i < n; i += 2) points = points ", " seconds(a[i]) "," a[i + 1]
        points = points ", 1," a[n]
      } else {
        if (n != 7) { print "unbroken_sources: " head[1] " is not a full pulse" > "/dev/stderr"; bad = 1 }
        low = a[1]; high = a[2]
        delay = seconds(a[3]); rise = seconds(a[4]); fall = seconds(a[5]); width = seconds(a[6]); period = seconds(a[7])
        points = "-1," low ", " delay "," low
        for (t = delay; t <= end; t += period)
          points = points ", " t + rise "," high ", " t + rise + width "," high ", " t + rise + width + fall "," low ", " t + period "," low
        points = points ", 1," low
      }
      fold = "fold -s -w 100 | sed \"2,\\$s/^/+ /\""
      print "B" substr(head[1], 2) " " head[2] " " head[3] " V = pwl(time, " points ")" | fold
      close(fold)
      pending = ""
    }
    /^\+/ && pending != "" { pending = pending " " substr($0, 2); next }
    { flush(); pending = $0 }
    END { flush(); exit bad }'
}
