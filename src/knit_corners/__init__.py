"""Re-characterisation of sky130_fd_sc_hd combinational cells at new corners."""

__version__ = "0.1.0"
