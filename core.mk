# The C++ core (sticks reader, maze router, emitter, ring/well checks): one CMake build into build/.
.PHONY: core
core:
	@mkdir -p $(BUILD)
	@cmake -S $(REPO) -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release -Wno-dev > $(BUILD)/cmake-configure.txt 2>&1 || { cat $(BUILD)/cmake-configure.txt; exit 1; }
	cmake --build $(BUILD)/cmake -j$(JOBS)
