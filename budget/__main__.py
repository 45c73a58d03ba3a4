import os
import sys

# two cores at most for numpy's threads
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "2")

from budget.report import main  # noqa: E402

sys.exit(main())
