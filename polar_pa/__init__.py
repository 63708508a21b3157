"""Measurements and, later, the behavioural model of the polar_pa RF-DAC."""
