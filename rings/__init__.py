"""Gate 3: ring and well checks on the realised layout (C++ `ngrings`, fed by a KLayout layer export)."""
