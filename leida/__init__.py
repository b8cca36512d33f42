"""LEIDA: loop-filter estimation, integrator and DAC assembly."""

__version__ = "0.1.0"
