"""Logical effort of sky130 hd cells from genetically extracted BSIM3v3 cards."""

import os

# one thread a worker: the pools run one process a core, so BLAS threads would only oversubscribe
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

__version__ = "0.1.0"
