"""GDS export"""

from .gds import write_gds

__all__ = ["write_gds"]
