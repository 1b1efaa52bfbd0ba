# realize: sticks -> plan (ngcell, C++) -> GDS (klayout -zz with the kit's SG13_dev PCells).
#   make template   build/template/neguard_hv.json, the template's resolved numbers for the other stages
#   make cells      build/lib/neguard_hv.gds (every cell) and build/lib/neguard_hv.cdl (the hand-written CDLs)
.PHONY: template cells
TEMPLATE_SRC := $(REPO)/template/$(LIBRARY).tmpl
TEMPLATE_JSON := $(BUILD)/template/$(LIBRARY).json
LIB_GDS := $(BUILD)/lib/$(LIBRARY).gds
LIB_CDL := $(BUILD)/lib/$(LIBRARY).cdl
PLANS := $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).plan.json)

template: $(TEMPLATE_JSON)
$(TEMPLATE_JSON): $(TEMPLATE_SRC) core
	$(NEED_KIT)
	@mkdir -p $(dir $@)
	$(BIN)/ngcell template $< -o $@

$(BUILD)/cells/%.plan.json: core $(TEMPLATE_JSON)
	$(NEED_KIT)
	@mkdir -p $(dir $@)
	$(BIN)/ngcell plan $(REPO)/cells/$(notdir $(*D))/$(notdir $(*D)).sticks --template $(TEMPLATE_SRC) \
	  -o $@ --rings $(basename $(basename $@)).rings

cells: $(LIB_GDS) $(LIB_CDL)
$(LIB_GDS): $(PLANS) $(REPO)/realize/realize.py
	$(NEED_KIT)
	@mkdir -p $(dir $@)
	$(KLAYOUT_RUN) -r $(REPO)/realize/realize.py -rd plans=$(subst $(eval) ,$(comma),$(PLANS)) -rd out=$@
$(LIB_CDL): $(foreach c,$(CELLS),$(REPO)/cells/$(c)/$(c).cdl)
	@mkdir -p $(dir $@)
	cat $^ > $@

LIB_TARGETS += cells
GATES += realize
realize-test: venv cells
	$(PYTEST) realize

# Pictures for the template page and the reports (regenerated, never drawn by hand).
.PHONY: figures
FIGURES := $(REPO)/reports/figures
figures: cells
	$(NEED_KIT)
	$(KLAYOUT_RUN) -r $(REPO)/realize/render.py -rd gds=$(LIB_GDS) -rd cell=ng_hv_inv_1 -rd out=$(FIGURES)/ng_hv_inv_1.png -rd width=700
