# lef/: the library's LEF view, written from the realised GDS (build step `lef`, in `make lib`), and gate 5
# (`lef-check`): the regenerated LEF equals the committed views/lef copy and every pin lies on its GDS shape.
LEF_BUILD := $(BUILD)/lib/$(LIBRARY).lef
LEF_VIEW  := $(REPO)/views/lef/$(LIBRARY).lef
LEF_FROM  := $(BUILD)/lib/$(LIBRARY).gds $(BUILD)/template/$(LIBRARY).json $(BUILD)/lib/$(LIBRARY).cdl
.PHONY: lef lef-check lef-promote
LIB_TARGETS += lef
GATES += lef-check

lef: $(LEF_BUILD)
$(LEF_BUILD): $(LEF_FROM) $(REPO)/lef/lefwrite.py | venv
	$(NEED_KIT)
	$(PY) lef/lefwrite.py --gds $(word 1,$(LEF_FROM)) --template $(word 2,$(LEF_FROM)) --cdl $(word 3,$(LEF_FROM)) \
	  --out $@

lef-check: venv lef
	$(NEED_KIT)
	$(PYTEST) lef

# A developer who means to change the LEF view promotes the regenerated copy and commits it.
lef-promote: $(LEF_BUILD)
	cp $(LEF_BUILD) $(LEF_VIEW)
