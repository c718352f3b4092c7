"""magtrack: a SKY130 standard-cell library and its retargeter (dense 2.72 um to 12-track 4.08 um)."""
__version__ = "0.1.0"
