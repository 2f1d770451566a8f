"""Measurements from ngspice runs: device thresholds and arc timing tables."""
