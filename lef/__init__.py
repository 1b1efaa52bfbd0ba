"""LEF view of the library and gate 5 (lef-check)."""
