"""Unified logical-effort fits (thesis chapter 3) in three regions, their boundaries and thresholds, and the tables they carry."""
