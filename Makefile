# asstrim build and check targets. Run from the repository root.

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/asstrim.toml

.PHONY: all gmid fit test startup signoff clean layout layout-png

all: rtl

-include mk/*.mk

# Sizing aids
gmid:
	$(PYTHON) scripts/gmid.py build/gmid

# Junction fit and curvature weights, recorded in doc/fit.toml
fit:
	$(PYTHON) scripts/fit.py build/fit doc/fit.toml

# Unit tests of the project's own measurements, and the logic bench
test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic-bench

# Core layout, and its picture in doc/ (KLayout's Python renders it)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

layout:
	$(PYTHON) layout/core.py build/gds/core.gds

layout-png: layout
	$(KLAYOUT_PYTHON) layout/render.py build/gds/core.gds doc/core-layout.png 1600

# Whole-circuit start-up at typical
startup: rtl model
	$(SIGNOFF) sim $(CONFIG) startup --corner tt --at ramp_us=10

signoff: rtl model
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
