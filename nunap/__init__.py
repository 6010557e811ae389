"""Nunap post-processing"""

import os

# Keep numpy to one thread before it loads, because benches and fits run beside each other
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

from .errors import PostError  # noqa: E402

__all__ = ["PostError"]
