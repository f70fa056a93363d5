"""Characterisation: ngspice runs on the extracted netlists."""
