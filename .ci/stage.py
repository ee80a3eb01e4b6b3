#!/usr/bin/env python3
"""Run one CI stage and print its wall time and the CPU minutes of all its processes."""

import resource
import subprocess
import sys
import time

name, count = sys.argv[1], sys.argv[2]
command = sys.argv[3:]
start = time.monotonic()
result = subprocess.run(command)
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60
wall_minutes = (time.monotonic() - start) / 60
print(f"stage {name}: {cpu_minutes:.2f} CPU min, {wall_minutes:.2f} wall min, {count}, exit {result.returncode}",
      flush=True)
with open("build/ci-stages.txt", "a") as log:
    log.write(f"{name}\t{cpu_minutes:.2f}\t{wall_minutes:.2f}\t{count}\t{result.returncode}\n")
sys.exit(result.returncode)
