"""Measurement of the 122 GHz source's simulated records."""
