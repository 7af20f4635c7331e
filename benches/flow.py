import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAMES = ("violations", "setup_slack_ns", "hold_slack_ns")

out = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
start = time.monotonic()
result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(out)], cwd=ROOT,
                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
wall = time.monotonic() - start
usage = resource.getrusage(resource.RUSAGE_CHILDREN)

print(result.stdout, end="" if result.stdout.endswith("\n") else "\n")
print(f"# wall_s {wall:.1f}")
print(f"# cpu_s {usage.ru_utime + usage.ru_stime:.1f}")
if result.returncode != 0:
    sys.exit(f"flow/run.sh failed with exit {result.returncode}")
printed = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
if sorted(printed) != sorted(NAMES):
    sys.exit(f"flow/run.sh printed {printed}, expected {list(NAMES)}")
