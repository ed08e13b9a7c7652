"""Sizing of an all-digital supply-droop sensor on SKY130 from element models."""

__version__ = "0.1.0"
