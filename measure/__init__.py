"""Post-processing of the Seltap testbench outputs."""

import os

# One BLAS thread, set before numpy loads: the fits are small, and more threads only
# contend with the simulations sharing the machine.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")


class MeasureError(ValueError):
    """A measurement input or result that cannot be trusted."""
