"""Okaref measurement, trim and build helpers."""
