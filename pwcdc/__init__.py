# ============================================================================
# __init__.py          pwcdc measurement and model package
# ============================================================================

import os

# One BLAS thread, because the model's noise draws would otherwise spread
# over every core of a shared machine.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
