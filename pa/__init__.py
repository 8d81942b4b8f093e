"""Measurement and model code of the combined 5.2 GHz power amplifier."""
