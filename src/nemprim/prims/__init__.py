from .bitcell import bitcell, bitcell_array
from .caps import cap_array
from .mos import pair, stack
from .taps import guard_ring, tap_row

__all__ = ["bitcell", "bitcell_array", "cap_array", "guard_ring", "pair", "stack", "tap_row"]
