"""futlib: Liberty libraries for sky130_fd_sc_hd cells aged by PMOS NBTI."""

__version__ = "0.1.0"
