# suweq build, tests and sign-off
PYTHON ?= python3
PYEXE ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG := signoff/suweq.toml
FRONT := signoff/suweq_front.toml

.PHONY: all channels rtl layout layout-png test lane model-params offset dac crossed signoff pending check clean

all: channels rtl layout

# Channel netlists for the benches and the model
channels:
	$(PYTHON) -m suweq.channel build/channels

# Logic lint and synthesis
rtl:
	$(MAKE) -C rtl lint synth

# Drawn termination and equaliser, GDS under build/layout
layout:
	$(PYTHON) layout/rx_term.py
	$(PYTHON) layout/ctle.py

# Layout pictures for the documents
layout-png: layout
	$(PYEXE) layout/plot.py build/layout/rx_term.gds doc/img/layout_rx_term.png
	$(PYEXE) layout/plot.py build/layout/ctle.gds doc/img/layout_ctle.png

# Known-answer tests of the model and the measurement code
test: all
	$(PYTHON) -m pytest -q tests

# The lane at the typical corner: figures and eye plot
lane: all
	signoff sim $(CONFIG) lane --corner tt
	cp build/signoff/suweq.sim.lane/spec/lane/tt/eye.png build/lane_eye_tt.png

# Model snapshot at tt that the logic bench reads
model-params: channels
	signoff sim benches/model_params.toml model_export --corner tt

# Offset bench at tt, outside CI
offset: channels
	signoff sim benches/offset.toml offset --corner tt

# Slicer DAC linearity at the four corners, outside CI
dac:
	for corner in tt ss ss_cold ff; do signoff sim benches/dac.toml dac_linearity --corner $$corner || exit 1; done

# Crossed corners of each block's shortest bench, outside CI
crossed: channels
	$(PYTHON) -m suweq.crossed

# Whole sign-off run
signoff: all
	signoff run $(CONFIG)
	signoff run $(FRONT)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# What CI runs
check: test
	signoff run $(FRONT); front=$$?; \
	signoff run $(CONFIG); lane=$$?; \
	$(MAKE) --no-print-directory pending; \
	test $$front -eq 0 && test $$lane -eq 0

clean:
	rm -rf build
