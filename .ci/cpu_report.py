"""CPU minutes of the ngspice runs of each bench, from the log that .ci/cpu/ngspice writes."""
import sys
from collections import defaultdict

minutes = defaultdict(float)
runs = defaultdict(int)
corners = defaultdict(set)
for line in open(sys.argv[1]):
    fields = line.split(maxsplit=2)
    if len(fields) != 3:
        sys.exit(f"unparsed line in the CPU log: {line.rstrip()}")
    user, system, folder = float(fields[0]), float(fields[1]), fields[2].strip()
    parts = folder.split("/")

    # A bench runs in spec/BENCH/CORNER, and the lane and cal benches make their own model run
    # in its model folder.
    if "spec" in parts[:-1]:
        at = parts.index("spec")
        bench = parts[at + 1]
        corner = parts[at + 2] if len(parts) > at + 2 else ""
        if bench != "model" and len(parts) > at + 3 and parts[at + 3] == "model":
            bench += ", model run"
    else:
        bench = "other (" + folder + ")"
        corner = ""
    if "fault" in folder:
        bench = "faults: " + bench
    corners[bench].add(corner)
    minutes[bench] += (user + system) / 60
    runs[bench] += 1

for bench in sorted(minutes, key=minutes.get, reverse=True):
    count = len(corners[bench]) or 1
    print(f"  {bench:<32} {minutes[bench]:8.1f} CPU min in {runs[bench]:4d} ngspice runs,"
          f" {minutes[bench] / count:6.1f} a corner")
print(f"  {'all benches':<32} {sum(minutes.values()):8.1f} CPU min")
