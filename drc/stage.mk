# drc/: gate 1, the kit's run_drc.py (--no_density, extra rules on, one process, one thread) reports zero
# errors on every cell alone and on the abutment array; its exit code and its .lyrdb must agree.
# Also runs abut/'s tests (the array the gate checks) and the gate's own damage and limit cases.
.PHONY: drc
GATES += drc
drc: venv cells
	$(NEED_KIT)
	$(PYTEST) abut drc
