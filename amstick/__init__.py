"""amstick: graded layout labs for SKY130 standard cells."""
__version__ = "0.1.0"
