"""Bilkora's measurement and sizing scripts."""
