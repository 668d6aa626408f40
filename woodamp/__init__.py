"""Measurement and modelling code of the Woodamp channel."""
