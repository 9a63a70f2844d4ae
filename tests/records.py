"""Record files for the post scripts' tests"""
import numpy as np


def write(path, cols, names):
    """Write the columns `names` of `cols` as a bench writes its record: a header of time
    and v(node) names, then one row a time point."""
    with open(path, "w") as f:
        f.write(" ".join(n if n == "time" else f"v({n})" for n in names) + "\n")
        np.savetxt(f, np.column_stack([cols[n] for n in names]), fmt="%.9e")
