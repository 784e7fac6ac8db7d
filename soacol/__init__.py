"""Soacol measurement code."""
