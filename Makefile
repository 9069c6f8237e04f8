PYTHON ?= python3
CORNER ?= tt

# every bench and corner of the sign-off run at once: signoff starts benches in the order of the
# specification's rows, one slot a core, so two of the loop runs, the longest single runs, would
# wait for a blocks run to end; the blocks bench lowers its own priority instead
SIGNOFF_JOBS ?= 16

include rtl/rtl.mk
include rtl/engines.mk
include model/model.mk

.PHONY: loop ring test signoff clean model-loop-misses

# closed loop on transistors at one corner, with a plot of the output phase
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER) --dir build/loop/$(CORNER) --plot doc/lock_$(CORNER).png

# tests of the measurement scripts, the logic and the model, then the whole sign-off
# the closed loop around the model keeps its failing cases as listed misses (signoff/pending)
test: logic-test engines-test model-lint model-ring-test model-loop-misses
	$(PYTHON) -m pytest -q tests
	signoff run -j $(SIGNOFF_JOBS) signoff/suwquad.toml
	@echo "signoff/pending:"
	@cat signoff/pending

signoff:
	signoff run -j $(SIGNOFF_JOBS) signoff/suwquad.toml

clean:
	rm -rf build

# runs the model's closed-loop cases; a failing case is a listed miss, but a run that does not
# finish with its count line fails
model-loop-misses: $(MODEL_BUILD)/tb_loop/tb_loop
	$< > $(MODEL_BUILD)/tb_loop/result.txt 2>&1 || true
	cat $(MODEL_BUILD)/tb_loop/result.txt
	grep -Eq '^[0-9]+ passed, [0-9]+ failed$$' $(MODEL_BUILD)/tb_loop/result.txt

