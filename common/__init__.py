"""Shared helpers for neguard's Python stages: where the kit is, the spec, the kit's layer names, run folders."""
