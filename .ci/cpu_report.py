"""CPU minutes of the ngspice runs of each bench, from the log that .ci/cpu/ngspice writes."""
import sys
from collections import defaultdict

minutes = defaultdict(float)
runs = defaultdict(int)
for line in open(sys.argv[1]):
    fields = line.split(maxsplit=2)
    if len(fields) != 3:
        sys.exit(f"unparsed line in the CPU log: {line.rstrip()}")
    user, system, folder = float(fields[0]), float(fields[1]), fields[2].strip()
    parts = folder.split("/")
    if "model_runs" in parts:
        bench = "model runs of lane and cal"
    elif "spec" in parts[:-1]:
        bench = parts[parts.index("spec") + 1]
    else:
        bench = "other (" + folder + ")"
    if "fault" in folder:
        bench = "faults: " + bench
    minutes[bench] += (user + system) / 60
    runs[bench] += 1
for bench in sorted(minutes, key=minutes.get, reverse=True):
    print(f"  {bench:<24} {minutes[bench]:8.1f} CPU min in {runs[bench]} ngspice runs")
print(f"  {'all benches':<24} {sum(minutes.values()):8.1f} CPU min")
