"""Sampled z-domain model of the MAYRO loop."""
