"""Simulation time of each bench in the last sign-off run.

ngspice's "Total analysis time" is the wall clock of each analysis, so it
grows when runs share cores; .ci/run prints the CPU time of the whole run.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/surtick") / "spec"
totals = defaultdict(float)
for log in folder.glob("*/*/**/*.log"):
    for seconds in re.findall(r"Total analysis time \(seconds\) = ([\d.]+)", log.read_text(errors="replace")):
        bench, point = log.relative_to(folder).parts[:2]
        totals[(bench, point)] += float(seconds)
if not totals:
    sys.exit(f"cpu report: no ngspice analysis times under {folder}")
per_bench = defaultdict(float)
for (bench, point), seconds in totals.items():
    per_bench[bench] += seconds
for bench, seconds in sorted(per_bench.items(), key=lambda item: -item[1]):
    longest = max((value, point) for (name, point), value in totals.items() if name == bench)
    print(f"ci: bench {bench}: {seconds / 60:.1f} minutes of ngspice analysis time in all, "
          f"longest point {longest[1]} {longest[0] / 60:.1f}")
