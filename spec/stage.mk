# spec/: gate 10 (`spec`), the project's SDC, derates, limits and corner-RC pairs against the sign-off spec.
.PHONY: spec
GATES += spec

spec: venv
	$(PYTEST) spec
