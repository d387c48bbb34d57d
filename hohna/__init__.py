"""Hohna LNA measurement code."""
