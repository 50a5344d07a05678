"""Measurement and calibration routines of the Gisamp channel."""
