"""Fake stop time."""
STOP = 8.0
