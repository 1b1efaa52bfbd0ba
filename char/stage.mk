# char/: ngspice characterisation -> Liberty (typ, slow) -> Verilog model; gates 6 (lib-check) and 7 (indep);
# the comparison report of every cell against its nearest sg13g2_stdcell cell.
#   make liberty           build/lib/neguard_hv_<corner>_<v>V_<t>C.lib for every spec corner we ship (typ, slow)
#   make verilog           build/lib/neguard_hv.v from the typ Liberty
#   make liberty-promote   copy build/lib/*.lib to views/lib (a developer who means to change the view)
#   make verilog-promote   views/verilog/neguard_hv.v from the committed typ Liberty
#   make lib-check         gate 6        make indep   gate 7        make reports   reports/*.md
# At integration, after `make lib`: `make liberty-promote verilog-promote reports` (in that order, also with -j).
.PHONY: liberty verilog liberty-promote verilog-promote lib-check indep reports
CHAR_CORNERS := typ slow
LIB_TARGETS += liberty verilog
GATES += lib-check indep

liberty: venv cells pex
	$(NEED_KIT)
	@for c in $(CHAR_CORNERS); do $(PY) -m char.write_liberty --corner $$c || exit 1; done

verilog: liberty
	$(PY) -m char.write_verilog --lib $$($(PY) -c 'from char import write_liberty as w; print(w.build_path("typ"))') \
	  --out $(BUILD)/lib/$(LIBRARY).v

liberty-promote: liberty
	@for c in $(CHAR_CORNERS); do \
	  src=$$($(PY) -c "from char import write_liberty as w; print(w.build_path('$$c'))"); \
	  cp -v $$src $(REPO)/views/lib/; done

verilog-promote: venv
	$(PY) -m char.write_verilog --lib $$($(PY) -c 'from common import paths; print(paths.liberty("typ"))') \
	  --out $(REPO)/views/verilog/$(LIBRARY).v

lib-check: venv liberty verilog
	$(NEED_KIT)
	$(PYTEST) char/test_lib_check.py char/test_verilog.py char/test_char_units.py

indep: venv cells pex
	$(NEED_KIT)
	$(PYTEST) char/test_indep.py char/test_report.py

reports: venv cells pex
	$(NEED_KIT)
	$(PY) -m char.report

# Named together, the promotions run in order: the Verilog model and the report read the promoted Liberty.
ifneq ($(filter liberty-promote,$(MAKECMDGOALS)),)
verilog-promote reports: liberty-promote
endif
ifneq ($(filter verilog-promote,$(MAKECMDGOALS)),)
reports: verilog-promote
endif
