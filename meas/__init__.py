"""Measurement code of the flash ADC's benches (numpy and scipy)."""
