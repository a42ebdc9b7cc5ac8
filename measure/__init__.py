"""Measurements of bocage-tx simulation records."""
