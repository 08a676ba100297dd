"""Measurements on Stilmon simulation runs."""
