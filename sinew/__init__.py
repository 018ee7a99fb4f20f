"""Measurements for the sinew-boost benches."""
