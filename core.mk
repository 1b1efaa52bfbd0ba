# The C++ core (sticks reader, maze router, emitter, ring/well checks): one CMake build into build/.
#   build/bin/ngcell    sticks -> plan (utl, sticks, route, realize); rebuilt when one of their sources changes
#   build/bin/ngrings   the ring and well checks (utl, rings)
#   make core           both, and the unit tests that ctest runs
# CMake tracks the exact dependencies itself; make only asks it when a source of the binary is newer than the
# binary, and then touches the binary so that a change CMake needed no relink for is not asked about again.
.PHONY: core
NGCELL      := $(BIN)/ngcell
NGRINGS     := $(BIN)/ngrings
CMAKE_CACHE := $(BUILD)/cmake/CMakeCache.txt
# A binary's sources: the top CMakeLists and each of its libraries' CMakeLists, src/ and include/ (not test/).
cxx_sources  = $(REPO)/CMakeLists.txt $(foreach d,$(1),$(wildcard $(REPO)/$(d)/CMakeLists.txt $(REPO)/$(d)/src/*.[ch]pp $(REPO)/$(d)/include/*/*.hpp))
NGCELL_SRC  := $(call cxx_sources,utl sticks route realize)
NGRINGS_SRC := $(call cxx_sources,utl rings)

$(CMAKE_CACHE):
	@mkdir -p $(BUILD)
	@cmake -S $(REPO) -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release -Wno-dev > $(BUILD)/cmake-configure.txt 2>&1 || { cat $(BUILD)/cmake-configure.txt; exit 1; }

$(NGCELL): $(NGCELL_SRC) | $(CMAKE_CACHE)
	cmake --build $(BUILD)/cmake --target ngcell -j$(JOBS)
	@touch $@

# After ngcell (order only): two CMake builds must not run in one build tree at once.
$(NGRINGS): $(NGRINGS_SRC) | $(CMAKE_CACHE) $(NGCELL)
	cmake --build $(BUILD)/cmake --target ngrings -j$(JOBS)
	@touch $@

core: $(NGCELL) $(NGRINGS)
	cmake --build $(BUILD)/cmake -j$(JOBS)
