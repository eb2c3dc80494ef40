# -----------------------------------------------------------------------------
# tests/conftest.py  single-threaded numerics for every test
# -----------------------------------------------------------------------------

import os

# OpenBLAS otherwise starts a thread per core in each command the tests run
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
