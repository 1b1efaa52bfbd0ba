# Shared make variables. Every stage's stage.mk includes nothing else.
# Kit-dependent recipes start with $(NEED_KIT), which stops the build with a `nokit` message.
REPO        := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD       ?= $(REPO)/build
export NEGUARD_BUILD := $(BUILD)
LIBRARY     := neguard_hv
KIT         := $(PDK_ROOT)/ihp-sg13g2
NEED_KIT     = @test -f "$(KIT)/libs.tech/klayout/tech/sg13g2.lyp" || { echo "nokit: PDK_ROOT='$(PDK_ROOT)' holds no usable ihp-sg13g2 kit" >&2; exit 1; }
KLAYOUT     ?= klayout
# klayout -zz (not -b): only then does KLayout load the SG13_dev PCell library.
KLAYOUT_RUN := KLAYOUT_PATH=$(KIT)/libs.tech/klayout $(KLAYOUT) -zz
KIT_PYTHON  ?= $(or $(PYTHON_EXE),python3)
VENV        := $(REPO)/.venv
PY          := $(VENV)/bin/python
PYTEST      := $(PY) -m pytest
export PYTHONPATH := $(REPO)$(if $(PYTHONPATH),:$(PYTHONPATH))
BIN         := $(BUILD)/bin
# The library: every folder under cells/ with a sticks file (common/paths.py reads the same list).
CELLS       := $(sort $(patsubst $(REPO)/cells/%/,%,$(dir $(wildcard $(REPO)/cells/*/*.sticks))))
# CI plans for two cores; set JOBS=N to use more.
JOBS        ?= 2
comma := ,
