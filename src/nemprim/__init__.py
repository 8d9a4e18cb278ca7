"""Layout primitives for IHP SG13G2 and the negative bit line SRAM slice."""

from .tech import KitError, Tech

__all__ = ["KitError", "Tech"]
