"""Obtrace: SKY130 standard cells synthesised from hand-written CDL netlists."""
