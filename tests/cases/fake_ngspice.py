#!/usr/bin/env python3
# Stand-in for ngspice in runner tests; FAKE_NGSPICE_MODE picks the misbehaviour.
import os
import subprocess
import sys
import time
from pathlib import Path

mode = os.environ.get("FAKE_NGSPICE_MODE", "pass")
if sys.argv[1:] == ["-v"]:
    print("******\n** ngspice-45 : Circuit level simulation program\n******")
    sys.exit(0)

if mode == "exit":
    print("fake ngspice: giving up")
    sys.exit(3)

if mode == "garbled":
    Path("out.txt").write_text(" v(a)  v(b)\n 1.0 2.0\n 1.0 2.0x\n")
    sys.exit(0)

if mode == "short":
    Path("out.txt").write_text(" v(a)  v(b)\n 1.0 2.0\n")
    sys.exit(0)

if mode == "count":
    with open(os.environ["FAKE_NGSPICE_COUNT"], "a") as handle:
        handle.write("run\n")

# wait, without running, until killed; tells where it is first
if mode == "hang":
    Path(os.environ["FAKE_NGSPICE_PIDS"]).write_text(f"{os.getpid()} {os.getppid()}\n")
    while True:
        time.sleep(1)

code = subprocess.call([os.environ.get("REAL_NGSPICE", "ngspice")] + sys.argv[1:])

# after a real run: hold the results back until the test says go
if mode == "pause":
    signals = Path(os.environ["FAKE_NGSPICE_SIGNALS"])
    (signals / f"paused.{os.getpid()}").write_text("")
    for _ in range(12000):
        if (signals / "go").exists():
            break
        time.sleep(0.05)
    else:
        sys.exit(9)

# after a real run: every .op current scaled by FAKE_NGSPICE_SCALE
if mode == "scale_op" and Path("op.txt").exists():
    scale = float(os.environ["FAKE_NGSPICE_SCALE"])
    lines = Path("op.txt").read_text().splitlines()
    names = lines[0].split()
    rows = []
    for line in lines[1:]:
        values = line.split()
        rows.append(" ".join(f"{float(v) * scale:.10e}" if n.startswith("i(") else v
                             for n, v in zip(names, values)))
    Path("op.txt").write_text("\n".join([lines[0]] + rows) + "\n")

sys.exit(code)
