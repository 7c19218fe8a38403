"""Characterisation: ngspice benches and their measurements."""
