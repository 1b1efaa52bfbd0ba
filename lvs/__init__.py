"""lvs: the kit's run_lvs.py against the hand-written CDL, judged from the .lvsdb (gate 2)."""
