# lvs/: gate 2, the kit's run_lvs.py against the hand-written CDL (build/lib/neguard_hv.cdl), decided from the
# .lvsdb and the deck's log, never from its exit code (it exits 0 on a mismatch). Cells alone, and the array.
.PHONY: lvs
GATES += lvs
lvs: venv cells
	$(NEED_KIT)
	$(PYTEST) lvs
