"""Blocks built from the primitives"""

from .ota import ota_bias, ota_folded_cascode

__all__ = ["ota_bias", "ota_folded_cascode"]
