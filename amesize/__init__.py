import os

# One BLAS thread a process, set before numpy loads: the fit and the tests run one process a
# core, and BLAS threads of their own would contend for the same cores.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")
