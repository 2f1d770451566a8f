"""Checks: every written number against our own direct runs and the kit's shipped tables."""
