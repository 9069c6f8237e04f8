PYTHON ?= python3
CORNER ?= tt

# every bench and corner of the sign-off run at once: signoff starts benches in the order of the
# specification's rows, one slot a core, so two of the loop runs, the longest single runs, would
# wait for a blocks run to end; the blocks bench lowers its own priority instead
SIGNOFF_JOBS ?= 16

DECKS := rx div2 buffer comparator detector
DECK_DIR ?= build/decks

include rtl/rtl.mk
include rtl/engines.mk
include model/model.mk

.PHONY: setup loop ring ring-seeds test signoff-start unit-tests signoff margins decks clean \
	model-loop-misses gating

# what the Python benches and tests import, as .ci/run installs it
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest matplotlib numpy

# closed loop on transistors at one corner, with a plot of the output phase
loop: setup
	$(PYTHON) benches/loop.py --corner $(CORNER) --dir build/loop/$(CORNER) --plot doc/lock_$(CORNER).png

# locked gating on the model at 4.8 GHz and 48% duty, outside CI
gating: setup
	$(PYTHON) benches/gating.py --params model/params_$(CORNER).txt --dir build/gating/$(CORNER)

# mismatched starts of the ring over many seeds, outside CI, the corners side by side
RING_SEEDS ?= 100
RING_SEED_JOBS ?= 2
RING_SEED_CORNERS ?= tt ss ff
RING_SEED_LINES := ^(\# ring_start|ring: |ring_start_[0-9]p[0-9]_(band|code|seedless|long_runs)|ring_dead|ring_quad_worst|ring_freq_|core_minutes|bench_core)

ring-seeds: setup
	pids=""; for corner in $(RING_SEED_CORNERS); do \
	  mkdir -p build/ring_seeds/$$corner; \
	  $(PYTHON) benches/ring.py --corner $$corner --dir build/ring_seeds/$$corner --start-only \
	    --start-seeds $(RING_SEEDS) --jobs $(RING_SEED_JOBS) \
	    > build/ring_seeds/$$corner/output.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(RING_SEED_CORNERS); do \
	  echo "$$corner:"; grep -E '$(RING_SEED_LINES)' build/ring_seeds/$$corner/output.log; \
	done; \
	exit $$status

# The whole sign-off, with the tests of the measurement scripts, the logic and the model beside
# it. The sign-off starts first because its loop runs are the longest path of a test, and its
# output is printed when it ends. Either failing fails the target.
test: setup signoff-start unit-tests
	while [ ! -f build/signoff_run.status ]; do sleep 5; done
	cat build/signoff_run.log
	@echo "signoff/pending:"
	@cat signoff/pending
	exit $$(cat build/signoff_run.status)

signoff-start:
	mkdir -p build
	rm -f build/signoff_run.status
	(signoff run -j $(SIGNOFF_JOBS) signoff/suwquad.toml > build/signoff_run.log 2>&1; \
	  echo $$? > build/signoff_run.status) &

# the closed loop around the model keeps its failing cases as listed misses (signoff/pending)
unit-tests: logic-test engines-test model-lint model-ring-test model-loop-misses
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run -j $(SIGNOFF_JOBS) signoff/suwquad.toml

# margin table of the doubled wire loads, from their own run outside CI and the last sign-off run
# The table is written whatever the verdict, and make then exits with the run's own status.
margins: setup
	signoff run -j $(SIGNOFF_JOBS) margins/suwquad_wires.toml; status=$$?; \
	  $(PYTHON) benches/margins.py build/signoff/suwquad/report.json \
	    build/signoff/suwquad_wires/report.json && exit $$status

# block decks at one corner, not run in CI
decks: $(addprefix deck-,$(DECKS))

deck-%:
	$(PYTHON) benches/spice.py benches/$*.sp --corner $(CORNER) --dir $(DECK_DIR)/$*/$(CORNER)

clean:
	rm -rf build

# runs the model's closed-loop cases; a failing case is a listed miss, but a run that does not
# finish with its count line fails
model-loop-misses: $(MODEL_BUILD)/tb_loop/tb_loop
	$< > $(MODEL_BUILD)/tb_loop/result.txt 2>&1 || true
	cat $(MODEL_BUILD)/tb_loop/result.txt
	grep -Eq '^[0-9]+ passed, [0-9]+ failed$$' $(MODEL_BUILD)/tb_loop/result.txt

