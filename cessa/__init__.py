"""Measurements and parameter extraction for the Cessa benches."""
