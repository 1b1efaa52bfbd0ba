"""Gate 10: the project's SDC, derates, limits and corner-RC pairs against the sign-off spec."""
