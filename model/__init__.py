"""Behavioural model of the combined amplifier, fitted to block simulations at one corner."""
