from .bitcell import bitcell, bitcell_array

__all__ = ["bitcell", "bitcell_array"]
