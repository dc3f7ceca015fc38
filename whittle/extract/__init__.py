"""Parasitic R/C extraction of our layouts (coefficients from the kit's files; see engine.py)."""
import os

# The dense reductions are small; multi-threaded BLAS on a loaded machine makes them 100x slower.
for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")
