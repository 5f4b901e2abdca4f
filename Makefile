# suweq build, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/suweq.toml

.PHONY: all channels test lane signoff pending check clean

all: channels

# Channel netlists for the benches and the model
channels:
	$(PYTHON) -m suweq.channel build/channels

# Known-answer tests of the model and the measurement code
test: all
	$(PYTHON) -m pytest -q tests

# The lane at the typical corner: figures and eye plot
lane: all
	signoff sim $(CONFIG) lane --corner tt
	cp build/signoff/suweq.sim.lane/spec/lane/tt/eye.png build/lane_eye_tt.png 2>/dev/null || true

# Whole sign-off run
signoff: all
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# What CI runs
check: test
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
