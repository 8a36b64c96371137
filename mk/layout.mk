# layout.mk: the drawn transconductor (included by the Makefile).
#
#   make layout        draws build/layout/transconductor.gds with layout/transconductor.py, which
#                      fails when its own rule measures (layout/rules.py) find a break
#   make layout-plot   redraws docs/transconductor_layout.png from that GDS
#
# The kit's PCells need KLayout's Python module: $PYTHON_EXE where the machine names one,
# otherwise the venv's (requirements.txt pins klayout). The script runs every time (under a
# second), so that a patched copy of it is never judged by an older GDS.

LAYOUT_GDS    := build/layout/transconductor.gds
LAYOUT_PYTHON := $(or $(PYTHON_EXE),$(abspath $(VENV))/bin/python)

.PHONY: layout layout-plot
layout: $(if $(PYTHON_EXE),,venv)
	$(LAYOUT_PYTHON) layout/transconductor.py $(LAYOUT_GDS)

layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py $(LAYOUT_GDS) docs/transconductor_layout.png
