"""SKY130 cell library and retargeter."""
__version__ = "0.1.0"
