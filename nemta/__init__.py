"""Sizing, netlists, schematics and layout of the linear laser-driver channel."""
