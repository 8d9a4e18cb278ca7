"""Hand sizing of the slice's cells from DC runs of the kit's models."""
