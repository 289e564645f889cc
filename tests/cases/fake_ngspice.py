#!/usr/bin/env python3
# Stand-in for ngspice in runner tests; FAKE_NGSPICE_MODE picks the misbehaviour.
import os
import subprocess
import sys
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

sys.exit(subprocess.call([os.environ.get("REAL_NGSPICE", "ngspice")] + sys.argv[1:]))
