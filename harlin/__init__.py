# ----------------------------------------------------------------------------
# __init__.py    Harlin layout primitive package
# ----------------------------------------------------------------------------

from harlin.primitive import Primitive
from harlin.unit_mos import unit_mos
from harlin.guard_ring import guard_ring

__all__ = ["Primitive", "unit_mos", "guard_ring"]
