"""Anvek: 3.3 V thick-oxide logic cells for IHP SG13G2, drawn as KLayout PCells."""
