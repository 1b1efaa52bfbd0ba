# realize: sticks -> plan (ngcell, C++) -> GDS (klayout -zz with the kit's SG13_dev PCells).
#   make template   build/template/neguard_hv.json, the template's resolved numbers for the other stages
#   make cells      build/lib/neguard_hv.gds (every cell), build/lib/neguard_hv.cdl (the hand-written CDLs) and
#                   each cell's plan and ring declarations (build/cells/<cell>/<cell>.{plan.json,rings})
#   make figures    reports/figures/<cell>.png for every cell
# Every output is a file with its true prerequisites (make lib is incremental; realize/test_incremental.py):
#   template JSON  <- template/neguard_hv.tmpl, ngcell, the kit's rule values
#   plan + rings   <- the cell's sticks, template/neguard_hv.tmpl, ngcell, the kit's rule values
#   GDS            <- every plan, the cell list, realize.py and the Python it imports, the kit's layer table
#   CDL            <- every cell's CDL, the cell list
.PHONY: template cells figures realize-test
TEMPLATE_SRC  := $(REPO)/template/$(LIBRARY).tmpl
TEMPLATE_JSON := $(BUILD)/template/$(LIBRARY).json
LIB_GDS       := $(BUILD)/lib/$(LIBRARY).gds
LIB_CDL       := $(BUILD)/lib/$(LIBRARY).cdl
PLANS         := $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).plan.json)
RINGS         := $(PLANS:.plan.json=.rings)
CELL_CDLS     := $(foreach c,$(CELLS),$(REPO)/cells/$(c)/$(c).cdl)
# realize.py runs in KLayout and imports common/layers.py (which reads the kit's lyp through common/kit.py).
REALIZE_PY    := $(REPO)/realize/realize.py $(REPO)/common/layers.py $(REPO)/common/kit.py

template: $(TEMPLATE_JSON)
	$(NEED_KIT)
$(TEMPLATE_JSON): $(TEMPLATE_SRC) $(NGCELL) $(KIT_RULES)
	$(NEED_KIT)
	@mkdir -p $(dir $@)
	$(NGCELL) template $< -o $@

# One recipe writes both the plan and the ring declarations of a cell (stem: <cell>/<cell>).
$(BUILD)/cells/%.plan.json $(BUILD)/cells/%.rings: $(REPO)/cells/%.sticks $(TEMPLATE_SRC) $(NGCELL) $(KIT_RULES)
	$(NEED_KIT)
	@mkdir -p $(dir $@)
	$(NGCELL) plan $< --template $(TEMPLATE_SRC) -o $(BUILD)/cells/$*.plan.json --rings $(BUILD)/cells/$*.rings

cells: $(LIB_GDS) $(LIB_CDL) $(RINGS)
	$(NEED_KIT)
$(LIB_GDS): $(PLANS) $(CELL_LIST) $(REALIZE_PY) $(KIT_LYP)
	$(NEED_KIT)
	@mkdir -p $(dir $@)
	$(KLAYOUT_RUN) -r $(REPO)/realize/realize.py -rd plans=$(subst $(eval) ,$(comma),$(PLANS)) -rd out=$@
$(LIB_CDL): $(CELL_CDLS) $(CELL_LIST)
	@mkdir -p $(dir $@)
	cat $(CELL_CDLS) > $@

LIB_TARGETS += $(TEMPLATE_JSON) $(LIB_GDS) $(LIB_CDL) $(RINGS)
GATES += realize
realize-test: venv cells
	$(PYTEST) realize

# Pictures for the template page and the reports (regenerated, never drawn by hand): one per cell.
FIGURES := $(REPO)/reports/figures
FIGURE_FILES := $(foreach c,$(CELLS),$(FIGURES)/$(c).png)
figures: $(FIGURE_FILES)
$(FIGURE_FILES): $(FIGURES)/%.png: $(LIB_GDS) $(REPO)/realize/render.py $(KIT_LYP)
	$(NEED_KIT)
	$(KLAYOUT_RUN) -r $(REPO)/realize/render.py -rd gds=$(LIB_GDS) -rd cell=$* -rd out=$@ -rd width=700
