"""Measurement code for the Sherot DAC benches."""
