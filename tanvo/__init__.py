"""Sizing and proof of the Tanvo variable-gain amplifier on SKY130."""

__version__ = "0.1.0"


class Error(Exception):
    """A failure that the command line reports in one line."""
