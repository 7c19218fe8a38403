"""Primitive devices drawn by Anvek: thick-oxide MOS and the tie rings."""
