"""Re-characterisation of sky130_fd_sc_hd combinational cells at new corners."""

__version__ = "0.1.0"

# the kits enter themselves in corner.py's table, which every Corner reads
from . import kit  # noqa: E402,F401
