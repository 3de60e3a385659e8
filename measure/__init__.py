"""Wilrot measurement code."""
