"""Measurements on ocadelta's simulated waveforms."""
