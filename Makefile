# suweq build, tests and sign-off
PYTHON ?= python3
PYEXE ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG := signoff/suweq.toml
FRONT := signoff/suweq_front.toml
# Reports the running step and its transient while a command runs, and passes its exit code on
PROGRESS = $(PYTHON) -m suweq.progress --every $(EVERY)
EVERY ?= 30

.PHONY: all channels rtl flow flow-png layout layout-png test lane lane-start model-params modes dfe-proof lane-duty touchstone com results offset offset-ramp offset-start offset-static offset-start-crossed offset-crossed dac op-sweep op-states crossed signoff pending check clean

all: channels rtl layout

# Channel netlists for the benches and the model
channels:
	$(PYTHON) -m suweq.channel build/channels

# Touchstone four-ports of the channel models
touchstone:
	$(PYTHON) -m suweq.touchstone build/touchstone

# COM of the long channel with pychopmarg, an outside cross-check of the model's margin, never in CI
com: touchstone
	$(PYTHON) -m suweq.com build/touchstone/chan_long.s4p

# Logic lint and synthesis
rtl:
	$(MAKE) -C rtl lint synth

# Logic through the stock OpenROAD flow, figures from its reports
flow:
	$(PROGRESS) build/flow -- $(PYTHON) -m suweq.flow

# Picture of the routed logic, as a palette PNG to keep it small
FLOW_GDS ?= build/flow/results/ihp-sg13g2/rx_logic/base/6_final.gds
flow-png:
	$(PYEXE) layout/plot.py --indexed --width 900 $(FLOW_GDS) doc/img/flow_rx_logic.png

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
	$(PROGRESS) build/signoff/suweq.sim.lane -- signoff sim $(CONFIG) lane --corner tt
	cp build/signoff/suweq.sim.lane/spec/lane/tt/eye.png build/lane_eye_tt.png

# Model snapshot at tt that the logic bench reads
model-params: channels layout
	$(PROGRESS) build/signoff/model_params.sim.model_export -- \
		signoff sim benches/model_params.toml model_export --corner tt

# Boost code of each channel mode from every code at the four corners, outside CI
MODE_CORNERS := tt ss ss_cold ff
modes: channels
	for corner in $(MODE_CORNERS); do \
		$(PROGRESS) build/modes/$$corner -- \
			signoff sim benches/modes.toml modes --corner $$corner --out build/modes/$$corner || exit 1; \
	done
	$(PYTHON) -m suweq.modes --table $(addprefix build/modes/,$(MODE_CORNERS))

# DFE proof at tt, outside CI: long channel at boost 0 on the logic's codes, then with both h1 slicers at 0
dfe-proof: all
	$(PROGRESS) build/dfe_proof/boost0 -- \
		signoff sim benches/dfe_proof.toml lane_boost0 --corner tt --out build/dfe_proof/boost0
	$(PROGRESS) build/dfe_proof/boost0_no_h1 -- \
		signoff sim benches/dfe_proof.toml lane_boost0_no_h1 --corner tt --out build/dfe_proof/boost0_no_h1

# Lane on the long channel at tt with the clock source at 45 % duty, outside CI
lane-duty: all
	$(PROGRESS) build/lane_duty -- \
		signoff sim benches/lane_duty.toml lane_duty45 --corner tt --out build/lane_duty

# Stored start of the lane's operating-point search, outside CI. tt goes first, because the other
# corners search from its column where theirs fails. A corner whose point needs Sparse 1.3 stores
# it only where KLU then converges from that point.
START_CORNERS ?= tt ss ss_cold ff
lane-start: all
	for corner in $(START_CORNERS); do \
		$(PROGRESS) build/lane_start/$$corner -- \
			signoff sim benches/lane_start.toml lane_start --corner $$corner --out build/lane_start/$$corner || exit 1; \
		table=build/lane_start/$$corner/spec/lane_start/$$corner/lane_start.txt; \
		if [ -f $$table ]; then $(PYTHON) -m suweq.lane --merge-start $$table || exit 1; fi; \
	done

# Results tables of the README and the datasheet from the last `make check`, named by RUN
results:
	test -n "$(RUN)" || { echo "name the run: make results RUN='CI run of <commit>'"; exit 1; }
	$(PYTHON) -m suweq.results "$(RUN)" build/signoff/suweq build/signoff/suweq_front --times build/ci_times.txt

# Long offset search at tt, outside CI
offset: channels
	$(PROGRESS) build/signoff/offset.sim.offset_search -- signoff sim benches/offset.toml offset_search --corner tt

# Two-way ramp offset bench, ten samples at tt, outside CI
offset-ramp: channels layout
	$(PROGRESS) build/signoff/offset.sim.offset_ramp -- \
		signoff sim benches/offset.toml offset_ramp --corner tt --samples 10 --out build/signoff/offset.sim.offset_ramp

# Stored start of the static offset bench at each corner, outside CI
OFFSET_CORNERS := tt ss ss_cold ff
offset_start = for corner in $(2); do \
		$(PROGRESS) build/offset_start/$$corner -- \
			signoff sim $(1) offset_start --corner $$corner --out build/offset_start/$$corner || exit 1; \
		$(PYTHON) -m suweq.offset --merge-start build/offset_start/$$corner/spec/offset_start/$$corner/offset_start.txt || exit 1; \
	done

offset-start: channels layout
	$(call offset_start,benches/offset.toml,$(OFFSET_CORNERS))

# Static offset bench of CI, ten samples at each corner, two at a time
offset-static: channels layout
	for corner in $(OFFSET_CORNERS); do \
		$(PROGRESS) build/offset_static/$$corner -- \
			signoff sim $(CONFIG) offset -j 2 --corner $$corner --samples 10 --out build/offset_static/$$corner; \
	done

# Stored start and static offset bench at the crossed corners, outside CI
CROSSED_CORNERS := ff_hot ff_rc_wcs ss_rc_bcs
offset-start-crossed: channels layout
	$(call offset_start,benches/offset_crossed.toml,$(CROSSED_CORNERS))

offset-crossed: channels layout
	status=0; \
	for corner in $(CROSSED_CORNERS); do \
		$(PROGRESS) build/crossed_offset/$$corner -- \
			signoff sim benches/crossed.toml offset -j 2 --corner $$corner --samples 10 --out build/crossed_offset/$$corner || status=1; \
	done; \
	exit $$status

# Slicer DAC linearity at the four corners, as CI runs it
dac:
	for corner in tt ss ss_cold ff; do \
		$(PROGRESS) build/signoff/dac.sim.dac_linearity -- \
			signoff sim $(CONFIG) dac_linearity --corner $$corner --out build/signoff/dac.sim.dac_linearity || exit 1; \
	done

# Boost code of largest output swing behind the short channel, the op bench's short state, outside CI
op-sweep: channels layout
	$(PROGRESS) build/signoff/op_sweep.sim.op_sweep -- signoff sim benches/op_sweep.toml op_sweep --corner tt

# Device ratings in all three op states at the four corners, both temperature ends, outside CI
OP_CORNERS := tt ss ss_cold ff
op-states: channels layout
	for corner in $(OP_CORNERS); do \
		$(PROGRESS) build/op_states/$$corner -- \
			signoff sim benches/op_states.toml op_states --corner $$corner --out build/op_states/$$corner || exit 1; \
	done

# Crossed corners of each block's shortest bench, outside CI
crossed: channels
	$(PROGRESS) build/crossed -- $(PYTHON) -m suweq.crossed

# Whole sign-off run
signoff: all
	$(PROGRESS) build/signoff/suweq -- signoff run $(CONFIG)
	$(PROGRESS) build/signoff/suweq_front -- signoff run $(FRONT)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# What CI runs, with a progress report a minute
# The flow starts beside the tests and the sign-off, which is the longest path otherwise, and the
# flow bench reads its run. The shell waits for it, so its time counts in the run's.
check: EVERY = 60
check: all
	mkdir -p build; \
	$(PYTHON) -m suweq.flow > build/flow_beside.log 2>&1 & beside=$$!; \
	$(PYTHON) -m pytest -q tests || { kill $$beside; wait $$beside; exit 1; }; \
	$(PROGRESS) build/signoff/suweq_front -- signoff run $(FRONT); front=$$?; \
	$(PROGRESS) build/signoff/suweq -- signoff run $(CONFIG); lane=$$?; \
	wait $$beside; \
	$(MAKE) --no-print-directory pending; \
	test $$front -eq 0 && test $$lane -eq 0

clean:
	rm -rf build
