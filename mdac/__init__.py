"""Measurement and trim code of the first pipeline stage."""
