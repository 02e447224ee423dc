"""Measurement, trim and bench helpers of the vitrim macro."""
