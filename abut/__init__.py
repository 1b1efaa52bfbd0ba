"""abut: the abutment array (library cells placed edge to edge, a second row mirrored)."""
