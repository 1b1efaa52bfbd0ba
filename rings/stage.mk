# Gate 3 (rings): ring and well checks on the realised layout. ngrings is built with the core (core.mk,
# rings/CMakeLists.txt); the gate's tests export the layers with klayout.db and run it on each cell, the array and
# damaged copies.
.PHONY: rings
GATES += rings
TEST_PREREQS += array
rings: $(NGRINGS) venv cells array
	$(NEED_KIT)
	NEGUARD_BUILD=$(BUILD) $(PYTEST) rings
