"""Layout primitives"""

from .cmos_switch import cmos_switch
from .guard_ring import guard_ring

__all__ = ["cmos_switch", "guard_ring"]
