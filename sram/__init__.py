"""Measurement, waveform reading and trim procedure for sram16x8."""
