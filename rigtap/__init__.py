"""Rigtap measurement, trim and bench post-processing code."""
