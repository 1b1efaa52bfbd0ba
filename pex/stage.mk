# pex/: RC extraction with Magic (build step `pex`, in `make lib`: the characterisation reads its netlists)
# and gate 4 (`sim`): ngspice at the spec's typ and slow corners against the Verilog model, every vector.
#   make pex   build/pex/<cell>/<cell>.pex.spice for every cell
#   make sim   the gate (pytest pex/)
.PHONY: pex sim
LIB_TARGETS += pex
GATES += sim
pex: venv cells
	$(NEED_KIT)
	$(PY) -m pex.extract $(CELLS)

sim: venv pex
	$(NEED_KIT)
	$(PYTEST) pex
