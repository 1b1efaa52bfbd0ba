# nokit/: gate 12, with PDK_ROOT at an empty folder every kit test (marker `kit`) fails with `nokit` at its kit
# fixture, the run fails, and every kit-dependent make target fails with `nokit`. Needs no kit itself.
.PHONY: nokit
GATES += nokit
nokit: venv
	$(PYTEST) nokit
