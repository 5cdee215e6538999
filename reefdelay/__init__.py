"""Reef-delay filter tooling."""
