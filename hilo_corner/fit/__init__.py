"""Unified logical-effort fits (thesis chapter 3), strong-inversion region."""
