"""Nyadel measurements and loop model."""
