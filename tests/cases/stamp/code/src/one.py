"""Fake time step."""
STEPS = 60
