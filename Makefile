PYTHON ?= python3
CORNER ?= tt

include rtl/rtl.mk
include rtl/engines.mk

.PHONY: loop ring test signoff clean

# closed loop on transistors at one corner, with a plot of the output phase
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER) --dir build/loop/$(CORNER) --plot doc/lock_$(CORNER).png

# tests of the measurement scripts and the logic, then the whole sign-off
test: logic-test engines-test
	$(PYTHON) -m pytest -q tests
	signoff run signoff/suwquad.toml
	@echo "signoff/pending:"
	@cat signoff/pending

signoff:
	signoff run signoff/suwquad.toml

clean:
	rm -rf build
